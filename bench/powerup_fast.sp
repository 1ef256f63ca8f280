powerup_fast: vdd from zero in 10 ns with en low, outputs held low through the rails' start
* the hold signal must beat the outputs in this ramp, the fastest a supply is expected to give
vsup vsup 0 pwl(0 0 10n {vdd})
rsup vsup vdd 0.1
vrefs vrefs 0 pwl(0 0 10n {vref})
rref vrefs vref 1k
iiref vdd iref {iref}

* en held low by a kit inverter whose input follows vdd
ven en_n 0 pwl(0 0 10n {vdd})
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(en) v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.railr) v(xdut.good_r)
tran 20p 600n 0 100p uic
meas tran railr_end_v find v(xdut.railr) at=600n
meas tran good_r_ns when v(xdut.good_r)=0.9 rise=1
let en = v(en)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
set wr_singlescale
set wr_vecnames
wrdata waves.txt en ph0 ph90 ph180 ph270
.endc
.end
