ripple: 50 mV peak, 50 MHz sine on vdd while running
* the ripple runs from the start, and the window of two ripple periods opens 1 ns after every
* phase has risen once, about 2.4 ns after ready; the run stops 46 ns after ready
vsup vsup 0 sin({vdd} 0.05 50meg 0 0 0)
rsup vsup vdd 0.1
vrefs vrefs 0 {vref}
rref vrefs vref 1k
iiref vdd iref {iref}

ven en_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.railc) v(xdut.railr) v(ready)
stop when v(ready) > 0.9
* 6 ps step limit: a constant warp of the period cancels in its spread
tran 2p 100n 0 6p
let ready_ns = time[length(time) - 1] * 1e9
let window_start = time[length(time) - 1] + 4n
let window_end = time[length(time) - 1] + 44n
let end_time = time[length(time) - 1] + 46n
delete all
stop when time > $&end_time
resume
print ready_ns
meas tran railc_pp_v pp v(xdut.railc) from=$&window_start to=$&window_end
meas tran railr_pp_v pp v(xdut.railr) from=$&window_start to=$&window_end
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ph0 ph90 ph180 ph270
.endc
.end
