.subckt out_driver vdd vrx vss in hold out

* predriver on vrx
xnpre inb in vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ about a third of the final stage
xppre inb in vrx vrx sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about a third of the final stage, ratio sets equal edges

* final stage, the only one on vdd: a nor with hold, so the output stays low while vrx is still down at power-up
xnout out inb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ drives 50 ff of wire and a clkbuf_16 input
xnhold out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the output low while disabled
xphold px hold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the single pull-up, in series
xpout out inb px vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the single pull-up, in series, ratio sets equal edges
.ends out_driver
