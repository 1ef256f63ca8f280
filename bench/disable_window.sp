disable_window: starts, each disabled at its own instant around the first output edge
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vrefs vrefs 0 {vref}
rref vrefs vref 1k
iiref vdd iref {iref}

* enable from a kit inverter on vdd, edges near 100 ps; the control section rewrites the pwl after each
* start, so that every fall of en keeps its place against that start's ready
ven en_n 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 1u 0)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
cen en 0 10f

xdut vdd 0 en vref iref ph0 ph90 ph180 ph270 ready rotor
xload ph0 ph90 ph180 ph270 vdd 0 phase_loads
.include bench/phase_loads.spice

* levels above the compensator pair
.include spice/rotor.spice
.include spice/comp_array.spice

.csparam supply = {vdd}
.csparam part = {part}

.control
set num_threads=1
save v(en) v(ph0) v(ph90) v(ph180) v(ph270) v(ready)
let half = supply / 2
let high = supply
let edge = 100p

* Nine instants against the first ph0 edge of a start, 1.52 ns in eight equal steps, each the start of
* en_n's ramp, so en itself falls one inverter delay later at every instant alike. Part 1 takes the
* latest and the first four, part 2 the eighth and the three between, so each run stays within 10 cpu
* minutes. The first start of each part takes its latest instant, so that its first ph0 edge comes before
* en falls and sets the lead of that edge over ready.
let step = 1.52n / 8
let earliest = -1.2n
let starts = 6 - part
* en stays low long enough for the slowest shutdown and the quench timeout, then rises for the next start
let gap = 7n

* the plan that meas/disable_window.py holds each start's instant to
echo "step $&step" > plan.txt

* first start: ready, then the first ph0 edge
* 10 ps step limit: at 20 ps ss_hot's shortest first pulse read 72.1 ps against 20.8 ps here, so the
* coarser step hides a runt where set and reset race
stop when v(ready) > $&half
tran 2p 400n 0 10p
meas tran t_ready when v(ready)=$&half rise=last
delete all
stop when v(ph0) > $&half
resume
meas tran t_edge when v(ph0)=$&half rise=1
let lead = t_edge - t_ready

let n = 0
while n < starts
  if n > 0
    delete all
    stop when time > $&t_rise when v(ready) > $&half
    resume
    meas tran t_ready when v(ready)=$&half rise=last
  end
  if n = 0
    let place = 9 - part
  else
    let place = n - 1 + 4 * (part - 1)
  end
  echo "place $&place" >> plan.txt
  let t_fall = t_ready + lead + earliest + place * step
  let t_fall_end = t_fall + edge
  let t_rise = t_fall + gap
  let t_rise_end = t_rise + edge
  if n < starts - 1
    alter @ven[pwl] = [ 0 0 $&t_fall 0 $&t_fall_end $&high $&t_rise $&high $&t_rise_end 0 1u 0 ]
  else
    alter @ven[pwl] = [ 0 0 $&t_fall 0 $&t_fall_end $&high 1u $&high ]
  end
  let n = n + 1
end

delete all
let t_end = t_rise
stop when time > $&t_end
resume

let en = v(en)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata waves.txt en ready ph0 ph90 ph180 ph270
.endc
.end
