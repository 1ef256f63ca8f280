* enable gating, quench timing and the quench distribution to the four quarters of the ring
.subckt quench_ctrl vdd vss en good_c good_r busy en_int en_late q0 q1 q2 q3
* enable only with both rails good
xg en good_c good_r vss vss vdd vdd en_n sky130_fd_sc_hd__nand3_1
xgi en_n vss vss vdd vdd en_int sky130_fd_sc_hd__inv_2

* late enable: follows en_int up and stays high until the clock gates report shut (busy low)
* the rc node behind it only times out a ring that has stopped, so it must outlast the slowest shutdown
xd1 en_int vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xdp d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rearms the timeout at once; en_late rises 0.6 ns after en at tt
xdn d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ times out 4.2 ns (tt) to 5.6 ns (ss_cold) after en falls, past the 4.0 ns disable latency at ss_cold (reenable)
xdc vss d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 pf
* busy comes from the receiver rail, high enough for the nmos input and leaving the pmos nearly off
xd3 en_int busy d2 vss vss vdd vdd d3 sky130_fd_sc_hd__o21ai_1
xd4 d3 vss vss vdd vdd en_late sky130_fd_sc_hd__inv_2

* quench root, then a balanced branch to the middle of each quarter
* each branch is about 1.4 mm of 1 um met3 (res_generic_m3 plus 0.2 fF/um estimated wire load)
* two inv_16 in parallel for the 1.1 pF of the four branch wires
xqr1 en_late vss vss vdd vdd qroot sky130_fd_sc_hd__inv_16
xqr2 en_late vss vss vdd vdd qroot sky130_fd_sc_hd__inv_16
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
xb1 w2 vss vss vdd vdd w3 sky130_fd_sc_hd__inv_4
xb2 w3 vss vss vdd vdd out sky130_fd_sc_hd__inv_16
* the quarter's own 2.6 mm run to its seven switches, as estimated wire load at the driver
cwq out vss 500f
.ends quench_ctrl_branch
