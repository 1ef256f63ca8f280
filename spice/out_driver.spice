.subckt out_driver vdd vrx vss in out

* predriver on vrx
xnpre inb in vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ about a third of the final stage
xppre inb in vrx vrx sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about a third of the final stage, ratio sets equal edges

* final stage, the only one on vdd
xnout out inb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ drives 50 ff of wire and a clkbuf_16 input
xpout out inb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 50 ff of wire and a clkbuf_16 input, ratio sets equal edges
.ends out_driver
