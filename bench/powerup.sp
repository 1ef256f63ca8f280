powerup: vdd from zero in 100 ns with en low, then one enable once the rails have settled
* 100 ps step limit while en is low and nothing switches fast; the ring's own edges bound the step later
* en rises at 0.8 us, after the rails' settling (0.38 to 0.71 us against 1.45 and 1.60 V in the sign-off run of f4d79a0), and 40 ns leaves the slowest release time to run
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 0.1
vrefs vrefs 0 pwl(0 0 100n {vref})
rref vrefs vref 1k
iiref vdd iref {iref}

ven en_n 0 pwl(0 0 100n {vdd} 0.8u {vdd} 0.8001u 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(en) v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.railc) v(xdut.railr)
tran 100p 0.84u 0 100p uic
let en = v(en)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
let railc = v(xdut.railc)
let railr = v(xdut.railr)
set wr_singlescale
set wr_vecnames
wrdata waves.txt en ph0 ph90 ph180 ph270 railc railr
.endc
.end
