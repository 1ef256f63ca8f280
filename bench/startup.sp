startup: enable at 5 ns with the rails settled, run to 40 ns after ready
* supply through 0.1 ohm and the bench's reference and bias
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vrefs vrefs 0 {vref}
rref vrefs vref 1k
iiref vdd iref {iref}

* enable from a kit inverter on vdd, edges near 100 ps
ven en_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor

xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(en) i(vsup) v(xdut.a0) v(xdut.b0) v(xdut.a14) v(xdut.b14) v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.railc) v(xdut.railr) v(ready)
* The outputs start about 2.5 ns after ready and step the receiver rail's load by a few milliamperes. The
* run stops 40 ns after ready, so the final window, supply current and receiver rail included, reads the
* rail after its regulator has carried that step.
stop when v(ready) > 0.9
tran 2p 90n 0 4p
let window_start = time[length(time) - 1] + 35n
let end_time = time[length(time) - 1] + 40n
delete all
stop when time > $&end_time
resume
meas tran railc_min_v min v(xdut.railc) from=5n to=$&end_time
meas tran railc_max_v max v(xdut.railc) from=5n to=$&end_time
meas tran railr_v avg v(xdut.railr) from=$&window_start to=$&end_time
meas tran ready_s when v(ready)=0.9 rise=1
let ready_pre = ready_s - 2n
meas tran railr_before avg v(xdut.railr) from=$&ready_pre to=$&ready_s
meas tran railr_low min v(xdut.railr) from=$&ready_s to=$&end_time
let railr_droop_pct = (railr_before - railr_low) / 1.6 * 100
echo "railr_droop_pct = $&railr_droop_pct"
let idd = -i(vsup)
let a0 = v(xdut.a0)
let b0 = v(xdut.b0)
let a14 = v(xdut.a14)
let b14 = v(xdut.b14)
let en = v(en)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
set wr_singlescale
set wr_vecnames
wrdata waves.txt en idd a0 b0 a14 b14 ph0 ph90 ph180 ph270
.endc
.end
