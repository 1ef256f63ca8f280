duty: one fixed-seed mismatch sample at typical, untrimmed
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vrefs vrefs 0 {vref}
rref vrefs vref 1k
iiref vdd iref {iref}

ven en_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(ph0) v(ph90) v(ph180) v(ph270) v(ready)
* stop 9 ns after ready, which leaves the 5 ns window after every phase's first edges
stop when v(ready) > 0.9
tran 2p 60n 0 4p
let ready_ns = time[length(time) - 1] * 1e9
let end_time = time[length(time) - 1] + 9n
delete all
stop when time > $&end_time
resume
print ready_ns
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ph0 ph90 ph180 ph270
.endc
.end
