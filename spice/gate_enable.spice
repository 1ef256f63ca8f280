* Gate enable latch, open while its receiver is low and shut while it is high, so the enable it gives the
* set stack cannot move during the set window, which starts as the receiver rises. It turns shut from the
* phase's last flip-flop, which has settled before the latch opens, into the enable.
.subckt gate_enable vrx vss phase phase_b shut clear enable

* clocked inverter, passes shut inverted while phase is low
xp1 x1 shut vrx vrx sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pull-up into the set stack's 5 um gate, the keeper and the drains, an estimated 25 ff; 5 um raised the enable only to 1.18 v in a low half at ss, 1.71 v, -20 c with low passives (clock path bench)
xp2 enable phase x1 vrx sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pull-up, clock next to the output
xn2 enable phase_b x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pull-down, clock next to the output
xn1 x2 shut vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pull-down

* keeper while phase is high
xnk1 enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper sense, trips low so the keeper helps a rising enable home
xpk1 enable_b enable vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense
xnk2 enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the clocked inverter
xpk2 enable enable_b vrx vrx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes a risen enable and holds it against the set stack's coupling while the latch is shut, where 0.5 um long let it sag from 1.18 to 1.11 v (same bench); loses to the clocked inverter's two 2.5 um in series

* clear holds the enable low
xnclear enable clear vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ shut is high then too, so only the keeper fights it
.ends gate_enable
