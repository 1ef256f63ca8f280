powerup_enable_tied: vdd from zero in 100 ns with en tied high from the start
* the macro starts by itself once both rails are good; the outputs must stay low until ready
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 0.1
vrefs vrefs 0 pwl(0 0 100n {vref})
rref vrefs vref 1k
iiref vdd iref {iref}

* en follows vdd through a kit inverter whose input is held at ground
xen 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice
.include spice/rotor.spice
.include spice/comp_array.spice

.control
set num_threads=1
save v(en) v(ph0) v(ph90) v(ph180) v(ph270) v(ready) v(xdut.en_int)
* run until the macro enables itself, then 40 ns more, whenever the rails turn good at this corner
stop when v(xdut.en_int) > 0.9
tran 20p 800n 0 100p uic
let start_ns = time[length(time) - 1] * 1e9
let end_time = time[length(time) - 1] + 40n
delete all
stop when time > $&end_time
resume
print start_ns
meas tran ready_s when v(ready)=0.9 rise=1
let en = v(en)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
let quiet = v(ready) lt 0.9
set wr_singlescale
set wr_vecnames
wrdata waves.txt en ph0 ph90 ph180 ph270 quiet
.endc
.end
