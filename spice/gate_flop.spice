.subckt gate_flop vrx vss ck d clr_n q qd

* true single-phase flip-flop, inverting, set to 1 by clear
xp1 x1 d vrx vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, strong enough at ss_cold
xp2 n1 ck x1 vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, strong enough at ss_cold
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single pull-down, leaves n1 free to follow d while ck is high
xp3 n2 ck vrx vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge, high again within half a period at ss_cold
xn2 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast so out does not dip
xn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast so out does not dip
xp4 out n2 vrx vrx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the q inverter
xn4 out ck x4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, slower than the n2 stack
xn5 x4 n2 x5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, slower than the n2 stack
xnhold x5 clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, slower than the n2 stack
xpset out clr_n vrx vrx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear sets out high without a clock

* q for the next stage of the same phase
xnq q out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a gate latch input by mid-cycle at ss_cold
xpq q out vrx vrx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives a gate latch input by mid-cycle at ss_cold

* qd for the next phase, which rises a quarter period after this one, so qd must not change before that edge
xnd1 qdb q vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ small, adds the hand-off delay
xpd1 qdb q vrx vrx sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, adds the hand-off delay
xnd2 qd qdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next phase's flip-flop or gate latch
xpd2 qd qdb vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the next phase's flip-flop or gate latch
.ends gate_flop
