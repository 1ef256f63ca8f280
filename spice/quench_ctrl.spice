* enable gating, quench timing and the quench distribution to the four quarters of the ring
.subckt quench_ctrl vdd vss en good_c good_r busy en_int en_late q0 q1 q2 q3
* enable only with both rails good
xg en good_c good_r vss vss vdd vdd en_n sky130_fd_sc_hd__nand3_1
xgi en_n vss vss vdd vdd en_int sky130_fd_sc_hd__inv_2

* late enable: follows en_int up and stays high until the clock gates report shut (busy low)
* the rc node behind it only times out a ring that has stopped, so it must outlast the slowest shutdown
xd1 en_int vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xdp d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rearms the timeout at once; en_late rises 0.6 ns after en at tt
xdn d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ times out 6.3 ns (ff_hot) to 10.3 ns (ss_hot) after en falls, past the 13-cycle shutdown of a disable that lands as the gates open
xdc vss d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 pf
* Busy only holds the late enable, through its own feedback, and never raises it, so once en_late has
* fallen it stays low until en_int rises again. busy comes from the receiver rail, high enough for the
* nmos input and leaving the pmos nearly off.
xdh busy en_late vss vss vdd vdd held sky130_fd_sc_hd__and2_1
xd3 en_int held d2 vss vss vdd vdd d3 sky130_fd_sc_hd__o21ai_1
xd4 d3 vss vss vdd vdd en_late sky130_fd_sc_hd__inv_2

* quench root, then a balanced branch to the middle of each quarter
* each branch is about 1.4 mm of 1 um met3 (res_generic_m3 plus 0.2 fF/um estimated wire load)
* two inv_16's worth for the 1.1 pF of the four branch wires, written as one multi-finger device a
* side, which simulates as two devices where the kit's cells take 64
xqrn qroot en_late vss vss sky130_fd_pr__nfet_01v8 w=20.8 l=0.15 nf=32 ad=3.2 as=3.3 pd=42 ps=44 $ two inv_16 of nmos, 0.65 um fingers
xqrp qroot en_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 nf=32 ad=4.6 as=4.8 pd=56 ps=58 $ two inv_16 of pmos, 1 um fingers
xb0 qroot q0 vdd vss quench_ctrl_branch
xb1 qroot q1 vdd vss quench_ctrl_branch
xb2 qroot q2 vdd vss quench_ctrl_branch
xb3 qroot q3 vdd vss quench_ctrl_branch
.ends quench_ctrl

.subckt quench_ctrl_branch in out vdd vss
rw1 in w1 sky130_fd_pr__res_generic_m3 w=1 l=700
rw2 w1 w2 sky130_fd_pr__res_generic_m3 w=1 l=700
cw0 in vss 70f
cw1 w1 vss 140f
cw2 w2 vss 70f
xb1n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.42 as=0.52 pd=6.5 ps=8.1 $ inv_4 sizes
xb1p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4 ad=0.6 as=0.8 pd=8.6 ps=10.6 $ inv_4 sizes
xb2n out w3 vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 nf=16 ad=1.6 as=1.7 pd=21 ps=23 $ inv_16 sizes, for the seven switches and 2.6 mm of wire
xb2p out w3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=16 ad=2.3 as=2.5 pd=28 ps=30 $ inv_16 sizes
* the quarter's own 2.6 mm run to its seven switches, as estimated wire load at the driver
cwq out vss 500f
.ends quench_ctrl_branch
