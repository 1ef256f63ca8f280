.subckt out_driver vdd vrx vss drive good out

* predriver, two stages tapering up to the final stage's gates
xnp1 pre1 drive vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ falling edge of the reset path
xpp1 pre1 drive vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rising edge of the set path, sized with xpp2 and xpout so that both paths hold the same mix of stages over corners
xnp2 pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ falling edge of the set path into the final stage's 35 ff of gate
xpp2 pre2 pre1 vrx vrx sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ rising edge of the reset path into the final stage's 35 ff of gate

* hold while the receiver rail is not yet good; the low-threshold pull-up follows vdd from about 0.4 v
xnhold hold good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the output once the rail is good
xphold hold good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the header and pull-down gates ahead of the output in a 10 ns ramp

* final stage, the only one on vdd
xphead head hold vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cuts the pull-up off while the rail is down, twice the final pmos so it adds little delay
xpout out pre2 head vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 50 ff of wire and a clkbuf_16 input at ss_cold through the header; three times xnout, which with xpp1 balances the set path against the reset path's extra stage
xnout out pre2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 50 ff of wire and a clkbuf_16 input at ss_cold
xnpull out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output low while the rail is down
.ends out_driver
