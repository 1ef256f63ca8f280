* one section of the differential line, met5 over a met1 ground plane, as a pi network
.subckt ring_section ai bi ao bo vss la=428 lb=428
* loop inductance 0.559 nH/mm from the differential-line formula, shared half and half by the lines
* capacitance per line 9.48 aF/um2 area times cwire plus 43.19 aF/um fringe on each edge
.param lhalf = 0.2795e-12
.param cline = {40*9.48e-18*cwire + 2*43.19e-18}

* line a
ra ai na sky130_fd_pr__res_generic_m5 w=40 l={la}
lla na ao {lhalf*la}
cai ai vss {cline*la/2}
cao ao vss {cline*la/2}

* line b
rb bi nb sky130_fd_pr__res_generic_m5 w=40 l={lb}
llb nb bo {lhalf*lb}
cbi bi vss {cline*lb/2}
cbo bo vss {cline*lb/2}
.ends ring_section
