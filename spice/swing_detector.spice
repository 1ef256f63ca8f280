.subckt swing_detector vdd vss rail nbias vref a b swing ref ref90

* bias of the coupled inputs from the compensator rail
* a low-impedance node, so the lines' common-mode step at enable leaves it within about 15 ns
xm1 rail mid vss sky130_fd_pr__res_high_po w=0.35 l=29.5 $ 0.8 V from the 1.45 V rail, 24 uA
xm2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=36.3
xcmid vss mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ about 0.8 pf

* target and 90% taps from vref
* the coupling and the followers pass about 0.82 of the excursion at taps 0 and 14, so their 1.15 V target
* reads as 0.47 V below mid
xr1 vref tap90 vss sky130_fd_pr__res_high_po w=0.35 l=411.5 $ 2 uA from vref in all
xr2 tap90 tap vss sky130_fd_pr__res_high_po w=0.35 l=23.5 $ 90% of the target
xr3 tap vss vss sky130_fd_pr__res_high_po w=0.35 l=165
xctap vss tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 ff, 4 ns with the divider, so the target follows vref well inside the loop crossover
xctap90 vss tap90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ac coupling to mid
xca a ac_a sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ about 30 ff on the line, a sixth of one section's own
xcb b ac_b sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xra ac_a mid vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb ac_b mid vss sky130_fd_pr__res_high_po w=0.35 l=200

* pmos bias
xpd pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xpm pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* minimum of the two coupled lines, and the same follower on the target and 90% taps
* each source carries 5 uA, so the three followers sit at one density and their gate-source voltages cancel
xsa swing pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa vss ac_a swing vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so its gate takes little of the 30 ff coupling
xfb vss ac_b swing vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs vss swing vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 pf; 5 uA recharges it by 8 mV a period
xsr ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr vss tap ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr vss ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs90 ref90 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf90 vss tap90 ref90 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc90 vss ref90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends swing_detector
