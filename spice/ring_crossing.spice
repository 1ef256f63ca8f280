* moebius crossing: line a stays on met5 and runs diagonally, line b dives to met4 under it
* both lines narrow to 10 um where they overlap, because a full 40 um overlap (about 150 fF) reflects
* enough of the wave to couple the two rotation directions and undo the kick
.subckt ring_crossing ai bi ao bo vss len=428
.param lhalf = 0.2795e-12
.param cline = {40*9.48e-18*cwire + 2*43.19e-18}
.param cjump = {40*15.03e-18*cwire + 2*42.56e-18}
* 10 um by 10 um diagonal overlap of met5 on met4 at 68.33 aF/um2, plus 82.82 aF/um side overlap
.param cover = {141*68.33e-18*cwire + 40*82.82e-18}

* line a, 33 um longer for the diagonal, 10 um wide over the jumper
ra ai na1 sky130_fd_pr__res_generic_m5 w=40 l={len-7}
ran na1 na sky130_fd_pr__res_generic_m5 w=10 l=40
lla na ao {lhalf*(len+33)}
cai ai vss {cline*(len+33)/2}
cao ao vss {cline*(len+33)/2}

* line b, met5 then a met4 jumper of 160 um with 40 um more for the two via4 arrays
rb5 bi nb5 sky130_fd_pr__res_generic_m5 w=40 l={len-160}
rb4 nb5 nb4 sky130_fd_pr__res_generic_m4 w=40 l=160
rb4n nb4 nb sky130_fd_pr__res_generic_m4 w=10 l=40
llb nb bo {lhalf*len}
cbi bi vss {cline*(len-160)/2 + cjump*80}
cbo bo vss {cline*(len-160)/2 + cjump*80}

* overlap of the lines at the crossing
cab na1 nb4 {cover}
.ends ring_crossing
