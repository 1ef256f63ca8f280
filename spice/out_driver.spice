* set by a rising edge of the own gated phase, reset by a rising edge of the always-open copy of the
* complementary phase, so both output edges come through equal paths and the output's duty does not follow
* the receivers'; each gate must still fall to ground in its low phase for its pulse generator to re-arm
.subckt out_driver vdd vrx vss set reset clr_n good out

* set pulse, high from set's rising edge until the delayed inverse falls, 100 to 120 ps on the clock-path bench
* with ideal receiver outputs (outside ci), under half a period at every corner
xns1 s1 set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the pulse width
xps1 s1 set vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the pulse width
xns2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the pulse width
xps2 s2 s1 vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the pulse width
xns3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nand input
xps3 s3 s2 vrx vrx sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the nand input
xnsa set_n set xsa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, the edge that sets the output
xnsb xsa s3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, the edge that sets the output
xpsa set_n set vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends the pulse fast, which keeps it short
xpsb set_n s3 vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends the pulse fast, which keeps it short
xnsi set_p set_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the pulse fast, which keeps it short
xpsi set_p set_n vrx vrx sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ strong, so this extra inversion adds little delay and little spread over corners

* reset pulse, the same chain
xnr1 r1 reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the pulse width
xpr1 r1 reset vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the pulse width
xnr2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the pulse width
xpr2 r2 r1 vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the pulse width
xnr3 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nand input
xpr3 r3 r2 vrx vrx sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the nand input
xnra reset_n reset xra vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, the edge that resets the output
xnrb xra r3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, the edge that resets the output
xpra reset_n reset vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends the pulse fast, which keeps it short
xprb reset_n r3 vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends the pulse fast, which keeps it short

* set-reset node, the inverse of the output
* the set path has one inversion more than the reset path, so xpy is made slower than xny by one pmos
* stage's delay, and both paths then hold the same mix of rising and falling stages across corners
xny drive set_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls the final stage's gates down well within the pulse at ss_cold
xpy drive reset_n vrx vrx sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um: 47.3 to 48.7% duty at ss_cold, 50.2 to 51.1% at tt and 52.9 to 53.8% at ff_hot (startup, ci run of 2e96608)
xpclear drive clr_n vrx vrx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear holds the output low
xnk1 keep drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper sense
xpk1 keep drive vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper sense
xnk2 drive keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to either pulse
xpk2 drive keep vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to either pulse

* hold while the receiver rail is not yet good; the low-threshold pull-up follows vdd from about 0.4 v
xnhold hold good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the output once the rail is good
xphold hold good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the header and pull-down gates ahead of the output in a 10 ns ramp

* final stage, the only one on vdd
xphead head hold vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ cuts the pull-up off while the rail is down, twice the final pmos so it adds little delay
xpout out drive head vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ drives 50 ff of wire and a clkbuf_16 input, three times xnout for equal edges through the header
xnout out drive vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 50 ff of wire and a clkbuf_16 input
xnpull out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output low while the rail is down
.ends out_driver
