reenable: enable, off for 2 ns, on, off for 20 ns, on again
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vrefs vrefs 0 {vref}
rref vrefs vref 1k
iiref vdd iref {iref}

* the 2 ns disable lands mid-pulse of ph0 at typical
ven en_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 31n 0 31.1n {vdd} 33n {vdd} 33.1n 0 63n 0 63.1n {vdd} 83n {vdd} 83.1n 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(en) v(ph0) v(ph90) v(ph180) v(ph270) v(ready)
* 10 ps step limit: the rows count edges and read the lag and the shortest pulse
* the run stops 8 ns after the last ready, which leaves the 5 ns lag window after every phase's first edges
stop when time > 84n when v(ready) > 0.9
tran 2p 113n 0 10p
let end_time = time[length(time) - 1] + 8n
delete all
stop when time > $&end_time
resume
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
