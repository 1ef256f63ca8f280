* Set-reset stage of one phase. A rising edge of the own receiver pulls drive low, which sets the output,
* and a rising edge of the complementary receiver, through a nand, pulls drive high, which resets it, so
* both output edges come from rising edges through equal receivers. Each pull lasts only until the next
* receiver rises a quarter period later, so set and reset never overlap whatever the receivers' duty.
* enable comes from a latch that holds while the own receiver is high, so it never moves inside the set
* window.
.subckt clock_gate vrx vss phase next_b opposite opposite_next_b enable clr_n drive

* set window: phase high, next_b (next receiver inverted) still high, enable high
xns1 drive phase xs1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ edge device next to drive, the other two already on
xns2 xs1 next_b xs2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ends the window a quarter period on
xns3 xs2 enable vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ static gate, so twice as wide costs no switching; narrower took the duty at ss_cold below 40%

* reset window, the same for the complementary receiver, as a nand driving one pull-up
xnr1 window_b opposite xr1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edge device next to the output
xnr2 xr1 opposite_next_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the window a quarter period on
xpr1 window_b opposite vrx vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the window's end is not timed
xpr2 window_b opposite_next_b vrx vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the window's end is not timed
xpreset drive window_b vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ single pull-up; with xns1 to xns3 it sets the reset edge against the set edge, and 6 um put the output duty near 56% at tt

* keeper between the windows
xnk1 keep drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense
xpk1 keep drive vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense
xnk2 drive keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to either window
xpk2 drive keep vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to either window

* clear holds drive high, the output low
xpclear drive clr_n vrx vrx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the keeper, so a gate cleared mid-pulse ends low
.ends clock_gate
