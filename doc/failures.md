# Design failures

Each entry is a failure met in simulation, with its cause and the fix that went into the design. Runs are schematic simulations at tt unless stated.

## Crossing capacitance undid the kick

With the lines overlapping at full width (40 um) in the Möbius crossing, the kick launched the commanded wave about six times stronger than the reverse one, yet the reverse wave won after about 2 ns. The 150 fF of met5-over-met4 overlap is a lumped shunt across the line, and its reflection fed the reverse wave from the forward one, so the two directions traded energy until the array saturated. Both lines now narrow to 10 um where they cross, which leaves about 11 fF, and the commanded direction then wins with the reverse wave below 1% of it. Four equal corners spaced a quarter lap apart do not need this, because their reflections cancel at the fundamental.

## Kick pulse lost in the wire

The first kick made one 80 ps pulse at the one-shot and sent it 1 mm to each sink. An inv_4 could not charge the 300 fF of wire within the pulse, so the sink gates rose to 0.1 V and the kick did nothing. The step is now distributed from an inv_16, and each sink site makes its own pulse from it.

## One-shot that never fired

The one-shot gated the step with a copy of itself delayed through an even number of inverters, so the NAND never saw both inputs high. The delayed copy now comes from the other polarity.

## Third-harmonic mode took over

A sharp 80 ps kick seeded the ring's own third-harmonic mode (about 9.3 GHz) at 60% of the fundamental, and that mode grew while the fundamental died away over 20 ns. The line model has the same loss at all frequencies, so nothing else holds the harmonic back. The kick pulse is now about a third of a period wide at tt, which puts a null of its spectrum at the third harmonic, and its sink gates are driven by an inv_1 for soft edges. The harmonic then stays at the level that the fundamental's own waveform carries.

## Late enable fell too slowly

The pull-down that times the quench after a disable (0.42/4 um into a 4/4 um MOS capacitor) took over 5 ns to reach mid-rail. It is now 0.42/0.65 um, which gives about 2.3 ns at tt.

## Rail droop after enable

At enable the compensator array moves from its quenched to its running current (10.6 to 12.4 mA at tt) and the receivers start to switch. The regulators' loops cross over near 0.6 MHz, so the 1.25 nF on each rail carries the difference for the first few hundred nanoseconds, and in the startup bench the compensator rail falls from 1.450 to about 1.42 V and the receiver rail from 1.600 to about 1.57 V by 25 ns after enable. Adding 3.75 nF of MOS decoupling to each rail cut the droop rate but took the phase margin at light load down to 31 degrees at ss_cold, so it was taken out again. The droop moves the frequency by about 0.5% for each 100 mV of rail, measured on the core with a fixed rail at tt, and stands as a known limitation of the first cut.

## Compensator rail drooped at enable

Between the quenched and the running state the array's current changes by -6.6 to +8.1 mA across corners (19.7 to 13.1 mA at ff_hot, 4.1 to 12.2 mA at ss_cold), not by the few percent that the plan assumed. With the regulator's loop crossing over near 0.6 MHz, the compensator rail fell from 1.45 to 1.28 V within 40 ns of enable at ss_cold, and the swing shrank with it. A zero in the amplifier's Miller network moved the crossover to 2 to 8 MHz, and the rail now carries 10 nF of MOS decoupling. A stand-in step of the same size then moves the rail by 18 mV at ss_cold.

## Kit buffers too slow for the prescaler clock

A sky130_fd_sc_hd__buf_2, and then a clkbuf_4, between the ph0 receiver and the synchroniser and prescaler swung only 0.5 to 1.5 V at 3 GHz on the 1.60 V rail, so the prescaler never counted and ready never rose. The tap buffer is now a hand-sized two-stage inverter. Its first stage at 0.84/1.68 um still left the output stuck above 0.7 V at ss_cold, and it is now 1.5/3 um.

## ph0 late behind its extra load

With the ph0 receiver driving the synchroniser and the prescaler directly, ph0 came out about 42 ps late, and the lag of ph90 behind ph0 read 44 degrees instead of 90. Each receiver output now drives its gate, one tap buffer and one synchroniser's clock input, and only ph0's tap buffer (to the prescaler) and synchroniser are used. Clocking the synchroniser from behind the tap buffer delayed open0 so far that the first ph0 pulse came out at 116 ps instead of about 165 ps, so the synchroniser takes the receiver output directly.

## Outputs toggled during power-up

In the powerup bench every output went high for a while as VDD ramped (eight toggles at every corner). The final driver stage is an inverter on VDD whose input comes from the receiver rail, which is still at 0 V early in the ramp. A final stage made a NOR with a VDD-level hold signal kept the outputs low during the ramp, but with its doubled series pull-up the predriver could no longer pull it down in the whole macro at ss_cold, and the outputs stuck high after release. It was taken out again. The final stage now has a PMOS header from VDD and an output pull-down, both driven by a hold signal made from the receiver rail's good output by an inverter whose low-threshold pull-up follows VDD from about 0.4 V, so neither touches the path while the macro runs. A 10 ns VDD ramp with en low gives no toggle at ss_cold or ff_hot (powerup_fast, schematic).

## Phases released one cycle apart

The clock gates handed open from gate to gate, each stage retiming it by a cycle and a quarter so that every latch saw its input settle during its shut half. At release ph0 therefore gave three pulses before ph270 gave its first, which the startup bench counted as three order faults, and at disable ph0 stopped about 1.4 ns before ph270. Releasing all four in the same cycle from one retimed signal would need gate latches faster than about 60 ps, because any edge of that signal falls inside two latches' transparent windows, one of which closes within a quarter period. The hand-off now runs through one flip-flop a phase, and each phase's own enable is held back by three, two, one and no further flip-flops clocked by that phase, so the four gates open and shut in phase order within one cycle. The startup bench at tt then counts no order fault.

## Enable flip-flops behind the tap buffers

The first cut of the enable flip-flops took its clock from the tap buffers, to keep their load off the receivers. With three flip-flops and a synchroniser on it, a tap buffer's output lagged its receiver by about 100 ps, and each flip-flop's output reached its gate latch 0.64 to 0.99 of a period after the gate's own rising edge, too late for the latch to settle before the next one. In a bench of the clock path alone with ideal 3 GHz receiver outputs, ph270 opened a cycle late at tt and the order broke at ss_cold. The flip-flops are now clocked by the receiver outputs, like the gates, and reach their gate latches 0.33 to 0.42 of a period after the edge at the three corners.

## Enable flip-flop missed edges at ss_cold

Upsizing the output stage of the true single-phase flip-flop, to drive a gate latch input by mid-cycle, loaded its precharged node, which the 0.75 um precharge device could no longer raise within half a period at ss_cold, so every rising enable took two cycles to pass a stage. A wider pull-down on that node then loaded the first stage, whose 1 um series pull-up missed falling enables. The precharge device and the series pull-up are now 1.5 um and the pull-down is back at 2 um, and the clock path bench passes every stage in one cycle at tt, ss_cold and ff_hot.

## Outputs stuck at ss_cold

In the whole macro at ss_cold every output first rose once after release and then stayed high, while the lines swung 1.29 V. The duty grew along the open-loop path, from 55 to 59% at the ph0 receiver to 75 to 89% at the gate output, until the gate output's low level no longer reached ground. With the enable flip-flops in place the outputs then stayed low instead: the receivers' single output inverter (3.5 and 8.3 um) carried a synchroniser, three flip-flops, a gate and a tap buffer, about 100 fF, and at ss_cold its output swung only 0.24 to 1.44 V on the 1.6 V rail, so the flip-flops missed edges and the enable never reached the gates (startup at ss_cold with the receiver and flip-flop nodes saved, schematic). Each receiver now ends in a two-stage buffer (3 and 10 um NMOS), which swings rail to rail at every corner, and each output is a set-reset stage set through its own gate and reset through an always-open copy of the complementary gate, so the output's duty no longer follows the receiver's (receiver duty 62 to 66% and output duty 51% at ss_cold, with ideal line voltages on the real receivers, outside CI).

## Set and reset paths differ by one inversion

A rising edge of the own gate must raise the output through the final PMOS, and a rising edge of the complementary copy must lower it through the final NMOS, so the set path has one inverting stage more than the reset path whatever the circuit. A transmission gate in the reset path as the missing delay tracked badly: it hardly changed from ss_cold to ff_hot while the set path's extra PMOS stage sped up by 20 ps, and the output duty spread from 47.5% at ss_cold to 56.5% at ff_hot (clock path with ideal receiver outputs, outside CI). The first pulse generators, with 1 um devices ending the pulse, gave 140 to 300 ps pulses, longer than half a period, so set and reset fought. The reset path now has no transmission gate, and its PMOS pull-up on the set-reset node is made slower than the set path's NMOS by about one PMOS stage, so both paths hold the same mix of rising and falling stages, and 6 um devices end the pulses within 100 to 120 ps. The spread is then 51% at ss_cold to 53% at ff_hot with ideal lines.

## Receiver regulator margin at slow transistors with low passives

The crossing run of reg_loop at ss and -20 C with low R and C (outside CI) gave 43.0 degrees on the receiver regulator with its light load, which draws only 0.31 mA there. The loop crossed over at 0.63 MHz, next to the amplifier's Miller zero, which low passives move 1.67 times higher. The bench also gave that regulator the default 10 nF of decoupling, while the macro's receiver regulator has 5 nF (wcap 500). The bench now uses the macro's decoupling, and the receiver regulator's zero resistor is 140 um long instead of 100 um: 68.1 degrees at that crossing and 73.8, 78.2 and 76.7 degrees at tt, ss_cold and ff_hot (reg_loop, schematic).

## Receiver amplifier starved on standard devices

With standard devices the thresholds of the Bazes amplifier add up to about 1.45 V on the 1.60 V rail, and each half ran on 18 uA. The amplifier now uses low-threshold devices. The plain self-biased amplifier then took 160 to 200 ps because its bias node swung and its output slewed rail to rail, so the bias node is decoupled and a 1.9 kOhm poly load limits the output swing.

## Gate latches too slow for a quarter-period chain

Chaining the plain gate latches cut pulses at every corner, down to 45 ps on ph270 at ss_cold, because a latch's clock-to-output delay of 110 to 150 ps is longer than a quarter period and the lateness grew down the chain. Each gate now retimes its output through a second latch, open while its clock is high, so the next gate sees it settle during its shut half. A transmission-gate latch and static flip-flops were tried first and gave a runt at ss_cold and about 300 ps clock-to-output, because the standard PMOS is weak on 1.6 V.

## Synchroniser clear too slow

A 0.5 um set device in the second synchroniser stage took 400 ps to clear its output at ss_cold. At 1.5 um it takes 137 ps.

## Regulator faults met while sizing

The standard PMOS mirror needed about 1.3 V of source-gate voltage and pushed the input pair into triode, so the mirror uses low-threshold devices. A single decap device of several mm width found no model, because the kit's models bin on total width, so the decap is many devices of at most 1000 um. The rail-good output rose to 0.5 to 0.7 V during the VDD ramp while nbias was still down, and low-threshold output inverters, bleeds from nbias and small hold capacitors keep it low now. After a light-load overshoot at power-up the receiver rail sat near VDD for up to 2 us, which a boost stage in the amplifier now unwinds.

## Whole-macro runs over the run limit

With the enable flip-flops in place, the 143 ns supply-step run, the 67 ns ripple run and the 117 ns reenable run of the whole macro ran past signoff's 30-minute limit on eight cores with eight runs at once, and the startup run took 13.5 minutes against about 7 minutes alone. The flip-flops cost about 20% a time point (192 s against 159 s of CPU for the first 12 ns of startup with both running together), and eight runs at once slow each by nearly half again. Every run now factors its matrix with KLU (134 s for the same 12 ns and the same time points), the supply-step bench runs its two steps as two benches of 83 ns, and the 64 decoupling devices of each regulator are one instance with m=64 (111 s against 126 s for the same 12 ns, with the same rail figures to the last printed digit). The ripple bench's step limit went from 2 ps to 4 ps, as in the other benches, after a run at tt gave 0.8013 ps of period deviation against 0.8030 ps at 2 ps (855 s against 1178 s, ripple, schematic, outside CI), and the reenable bench, whose rows count edges and read the lag and the shortest pulse, now runs at an 8 ps step limit.

## Narrow fingers lost gm

The pair was sized as one 6 um NMOS and one 16.2 um PMOS per side. Drawn as four fingers each (1.5 um and 4.05 um), to put both halves on one centroid, it gave 14% less gm at ss_cold (0.742 against 0.861 mS a pair, comp_pair_gm, schematic), because the kit's models bin on finger width. Two 3 um fingers gave 0.793 mS. The comp_gm margin at ss_cold fell from 2.41 to 2.11 on the schematic and to 2.01 with the extracted pair, still above the 1.5 aimed for, so the sizes stand. The schematic now lists the fingers as drawn, so that schematic runs predict the layout.

## Drawn wiring on the lines

The extracted pair carries about 7 fF more differential capacitance than its schematic (40.3 against 33.2 fF at tt, comp_pair_gm), 3.7 fF of it between a and b, mostly the drain strips beside the gate fingers of the other line. Moving the gate buses out from between the rows onto the drain buses cut the a-to-b part from 4.2 to 3.7 fF. In a startup run at tt with the pair's layout listed in the macro's configuration, so that all 28 sections carry the extracted pair, the ring ran at 2.992 GHz against 3.048 GHz on the first schematic.

## Quench later than planned (open)

The core bench that re-enables the ring after 2 ns off (reenable_core, schematic, with busy low and the clock path's clear inputs on the late enable as a 180 fF load) shows the shorts of the quarter that carries the kick closing 2.48 ns after en falls at ss_cold, after en has already risen again, and opening 3.32 ns after en rises. At ff_hot the same figures are 1.48 and 1.91 ns. The architecture (section Compensator array) has the shorts close about 0.5 ns after en falls and open a few hundred picoseconds after it rises. The late enable is driven by an inv_2 into two inv_16 and that load, and the quench root and branches add their own slow edges. At ss_cold the shorts therefore open on up to 60 mV of the old wave, which runs forward, so every re-enable there still starts forward (89.4 deg). The quench control is unchanged, and the slow late enable stands as a known limitation.

## Reverse restart with a few millivolts left (open)

A first cut of reenable_core left the clock path's load off the late enable and the internal enable. At ff_hot the shorts then opened on about 5 mV of the old wave, the array raised it to 10 to 15 mV in the 0.4 ns before the kick fired, and the disable at 172 deg of tap 0's wave restarted the ring in reverse (lag 269.8 deg, 4 ps step limit). The ring then stayed reverse through the next four re-enables, whose residual was the reverse wave, until the eighth came back forward. The same case at a 2 ps step limit restarted forward, and with the clock path's load in place the shorts stay closed longer and open on about 1 mV at ff_hot, so all eight instants start forward. The kick thus does not set the direction with certainty once a few millivolts of old wave meet it, and a quench control whose shorts open sooner after en rises would bring this case back.

## Gate outputs short of ground at slow transistors with low passives

In the crossing run at ss, -20 C and low R and C the ring runs at 3.17 GHz and the outputs rose once after release and then stayed high (startup, schematic, outside CI). The receivers' duty there was 60 to 64%, and the gates' output stages, whose falling edge came through a 2.75 um PMOS and a 3.5 um NMOS, no longer pulled their outputs below 0.18 to 0.6 V in the short low phase, so the output drivers' pulse generators never re-armed. The same margin showed in the ripple run at ss_cold, where ph0 stopped high for 7.2 ns at the ripple's minimum. The gates' and-stage and output inverter are now about twice as wide, and the receivers' first pull-up went from 4.5 to 4.8 um, which moves the receivers' duty down by about 5 points (clock path with ideal line voltages on the real receivers, 1.56 V rail, outside CI: 47 to 49% output duty at ss_cold and at ss with low passives).

## Receiver rail below its target under the new load

With the receiver buffers, the open gate copies and the set-reset drivers, the receiver rail sits at 1.55 to 1.56 V at tt and ff_hot instead of 1.60 V (startup), and the receivers' duty moves by about 1 point for every 10 mV of rail. The cause and the repair are in the next section. The output duty does not follow the receivers' duty, but the gates need the receivers' low phase to be long enough.

## Receiver rail low after the outputs start

With DC loads the receiver regulator held 1.5975 to 1.5996 V from 2 to 20 mA at tt, ss_cold and ff_hot (the regulator alone with a swept current load, outside CI), so the amplifier's offset, its finite gain, the divider and the window resistor together cost under 3 mV. The low rail was the regulator's answer to the step of about 10 mA when the outputs start. Above its Miller zero, near 0.4 MHz, the amplifier's gain is flat at gm1 times the zero resistor, about 10, and for the first microsecond after a step that gain alone sets how far the rail sits low. A step from 2 to 15 mA in 0.3 ns left the rail 40 mV low, at 1.560 V 30 ns after the step, and it came back within 1% only 377 ns after the step (tt), while the startup bench reads the rail 35 to 40 ns after ready. A 3 mA step from 2 mA left it 17 mV low at ff_hot. A 3 GHz switched-capacitance load of about 10 mA gave the same slow return with 0.9 mV of ripple peak to peak (tt), and the boost stage stays off while the rail is low.

The receiver regulator's zero resistor is now 280 um long instead of 140 um, which doubles the gain above the zero, and its decoupling is 10 nF instead of 5 nF, which keeps the crossover near where it was. With 5 nF the doubled gain moved the full-load crossover to 21 to 31 MHz and left 24 degrees at tt. A 1 pF MIM capacitor across the divider in both regulators (xfeed) cancels the pole of the divider's resistance with the amplifier's input capacitance, which had cost about 10 degrees at full load. A 3 mA step from 2 mA in 0.3 ns now moves the rail by 6.0, 5.4 and 8.8 mV at tt, ss_cold and ff_hot, so it never leaves the 1% band, and the rail reads 1.5986 to 1.5996 V at 2 and 8 mA (regulator alone, outside CI). The rail still returns to its DC value with the zero's time constant of about 0.75 us. The step of the present clock path, about 13 mA, would still leave the rail 17 mV (tt) to 24 mV (ff_hot) low, so the 1% holds once the receiver rail carries the 6 mA that the architecture budgets for it. The reg_loop bench's receiver stand-ins are now 800 and 200 ohm resistors, 2 and 8 mA at every corner, because the switched capacitance that they stand for draws nearly the same current at every corner.

## Supply-step and ripple runs over the time budget

With the extracted pair, the receiver buffers and the set-reset drivers, the 83 ns supply-step run took 17.9 min of CPU at tt at a 4 ps step limit, past the 15 minutes a run may take. At 8 ps it took 12.4 min and read a shift of 0.0028% against 0.0102%, because the two frequencies of one run share the step's warping (vdd_step, tt, outside CI). The ripple run now stops 46 ns after ready instead of at a fixed time, so the window after the last phase's first edge fits at every corner, and the duty run stops 9 ns after ready. The quench drivers, two kit inv_16 at the root and an inv_4 and an inv_16 in each branch, are written as multi-finger devices of the same sizes, which simulate as 12 devices instead of 224 (fall 128 against 129 ps and rise 250 against 269 ps into 500 fF at tt).

## Model frequency high by the array's large-signal capacitance and the line's loss

The first fit took the array's capacitance from its admittance at 3 GHz at the metastable point (1.13 pF at tt) and the frequency from f = 1/(2·sqrt(L_total·C_total)) alone. The model then ran 2.3 to 2.6% above the core's transistors at the three corners (model bench, outside CI), past the 2% that the model's row allows. The lines are nearly square waves (the third harmonic of a0 − b0 is 31% of the fundamental at tt), and the pairs' capacitance rises by up to 30% towards the ends of the swing, so the fit now sweeps the pairs' admittance with the sides held apart by 0 to 1.5 V and takes the charge over the swing (1.19 pF at tt). The swing itself is where the pairs' fundamental conductance meets the line's loss. The array cancels the loss but does not remove its phase, and the telegrapher's equations with the loss balanced by a negative shunt conductance give a wave slower by sqrt(1 − R_total²·C_total/(π²·L_total)), about 0.9% at a Q of 7.5. With both, the model is 0.8 to 1.3% above the transistors (model bench, tt, ss_cold and ff_hot).

## Model fit failed under the inductance fault

With the loop inductance written into each line (the planted fault ring_inductance_per_loop) the line's loss need halves, and the pairs still had gain at the end of the 1.5 V sweep, so the fit stopped with an error instead of printing a figure that the row could judge. A line cannot leave the rail, so the swing now clips at the compensator rail when the pairs would drive it further. The fault then runs the core at 2.128 GHz and the model at 2.161 GHz (model bench, tt, outside CI), and the core frequency row fails.

## Model's power-up reset and phase order

The sequencer's flip-flops reset on an edge of rst_n. With the model's internal enable settling to 0 at time 0, the RTL flip-flops stayed unknown and ready never rose, which the reset test showed. The internal enable is now held unknown for 1 ps and then falls. With a zero-delay hand-off between the gates, ph270 opened before ph0 in the model, because the next phase's flip-flop took the enable in the same time step. The hand-off now settles 3/8 of a period after its edge, as gate_flop's delayed output does in the schematic.

## Sequencer repair short of its margin

Without a setup margin the flow's repair stopped at 0.08 ns of setup slack on the count[0] to count[1] path at the slow view, and an output budget of half the period left 0.07 ns on the path to ready. The outputs now keep a fifth of the period for the route beyond the pin, and the flow repairs to a 0.2 ns margin, which leaves 0.157 ns (sequencer_flow).

## Coarser step limit moved the startup figures

At an 8 ps step limit the startup run at ff_hot took 5.8 min of CPU instead of about 8, but read 3.032 GHz and a swing of 1.342 V against 3.045 GHz and 1.308 V at 4 ps, while the duty moved by 0.05 points (outside CI). The startup bench stays at 4 ps.

## Supply current read before the receiver rail had settled

The startup run stopped at 45 ns and read the VDD current over its last 5 ns, 29.0 mA at tt. A run of the same bench to 150 ns (tt, outside CI, saving the supply current and both rails) showed that the current was still rising there. The outputs start about 2.5 ns after ready and load the receiver rail by about 10 mA at once, and its regulator takes about 35 ns to carry that load, so the current rose from 17 mA at 24 ns through a peak of 31.2 mA near 50 ns and settled at 30.6 to 30.7 mA from 80 ns on. A run with each block on its own supply (tt, outside CI, 55 to 60 ns) split the 31.0 mA then drawn into 12.4 mA for the compensator array, 15.6 mA through the receiver regulator (receivers 4.7, gates, synchronisers and flip-flops 3.4, the set-reset stages' pulse generators and predrivers 5.5, tap buffers 0.5) and 2.0 mA for the output stages on VDD. The plan had 4 mA for the receivers and gates and 2 mA for the drivers, and the set-reset drivers and the receivers' output buffers, added to mend the clock path at ss_cold, took most of the difference. The startup run now stops 40 ns after ready and reads every figure, the supply current included, over its last 5 ns.

Two attempts lowered the compensator rail, which the specification wants near 1.45 V: at 1.42 V the current read 30.24 mA and at 1.40 V 29.93 mA at 94 to 100 ns, both still creeping up (startup run to 100 ns, tt, outside CI), because the running array's current falls far less than its metastable current. Neither gives margin, and the rail stays at 1.45 V. Turning the dummy synchronisers and flip-flops into plain gate loads would save only their internal nodes, about 0.3 mA by estimate, and was not tried. The supply current row is not met and stands in the pending list. The current has to come out of the clock path, where the receiver buffers and the set-reset stages' pulse generators are the largest loads.

## Receiver current above its share of the clock path

The receiver drives r, rb and ck into 35, 35 and 30 fF. These loads alone draw 0.48 mA at 3 GHz on the 1.60 V rail, and the amplifier's 0.18 mA and the inverters that swing the loads to within 5% of the rail at ss_cold, 3.1 GHz and 1.584 V add 0.66 mA, so one receiver draws 1.14 mA at tt against the 0.8 mA planned (scratch receiver bench with capacitor loads, schematic, outside CI). Smaller output inverters left rb and ck short of the rail at ss_cold, so the figure is not met.

Three attempts at the amplifier's interface failed on the way. Without the load resistor the amplifier's output slewed rail to rail and at ss_cold became a slow triangle that the first inverter no longer followed within a half period. A first inverter whose current was limited by copies of the amplifier's tails held the duty within 2 points over the corners, but at ss_cold its devices ran close to threshold, and ten mismatch samples at 3.1 GHz spread the duty from 38 to 62%. A plain low-threshold inverter coupled directly to the amplifier followed the amplifier's output level, which rises with the line swing, and going from 1.0 to 1.35 V lines moved the duty from 48 to 42% at ss_cold. The first inverter is now coupled through 53 fF, biased to the amplifier's bias level through 41 kOhm and lifted about 50 mV above it by a small PMOS current source. The duty then holds 48.7 to 52.2% over the three corners, both rail limits, 2.9 to 3.1 GHz and 1.0 to 1.35 V lines, and 48.3 to 54.3% over ten mismatch samples at ss_cold and 3.1 GHz.

## Set and reset windows cut short by an inverter

The first cut of the set-reset stage reset its node through a two-high PMOS stack whose edge device took the complementary receiver inverted (rb) and whose closing device took the next phase's receiver. The rb inverter's 50 to 80 ps came off the quarter-period window, and at tt the reset window lasted about 20 ps, so the node never rose (clock path bench with ideal line voltages, outside CI). Closing the set window on the falling edge of the phase before instead made its length follow the receivers' duty, 64 ps at a receiver duty of 44%. Each window now opens and closes on rising edges: the set stack closes on the next receiver inverted, and the reset pull-up is a single PMOS driven by a nand of the complementary receiver and the receiver after it inverted, which gives the reset path the same quarter-period window as the set path.

## Output duty spread over corners

With the set path through the three-high set stack, the predrivers' rising and falling stages and the final PMOS behind its header, and the reset path through the nand, the single pull-up and the opposite stages, the output duty read 45.9% at tt, 38.9% at ss_cold and 48.7% at ff_hot (clock path bench, outside CI). Widening the set path's PMOS stages (the first predriver's pull-up and the final PMOS) and narrowing the reset pull-up overshot to 64% but spread only 62.3 to 65.9%, because both paths then held the same mix of PMOS and NMOS transitions. Trimming the NMOS stages of both paths brought the duty to 50.3 to 51.7% at the three corners on the same bench, and the startup bench reads 47.2 to 51.1% in the whole macro. A narrower enable device in the set stack (2.5 instead of 5 um) took the duty at ss_cold to 35%, because the stack's third device weakens most there.

## Flip-flops too slow for a three-quarter-period hand-off

Handing the enable backwards from phase to phase (ph270 to ph180 and on), with each flip-flop on its receiver's falling edge, gives a hand-off three quarters of a period long with no hold constraint. The true single-phase flip-flops took 150 to 170 ps from clock to output at tt and a further 100 ps to set up a rising input, and the heavier clock of one phase arrived 25 ps late, so at tt a rising enable already missed the hand-off by one cycle (clock path bench, outside CI). The hand-off now runs forward, a cycle and a quarter long, through each flip-flop's delayed output, which a quarter period after the launch has not yet reached the next phase's edge at ff_hot and has settled before the edge after it at ss_cold.

## Flip-flop output dipped at every clock edge

With a stronger precharge device in the second stage the flip-flop's output dipped for about 33 ps at every rising clock edge while it held a one, because the output stack conducted before the second stage had discharged, and the sequencing drew 1.2 mA (clock path bench at tt, outside CI). The second stage's stack is now wider than the output stack (3 against 2 um). A flip-flop also toggles its second stage every cycle while it holds a one, so flip-flops that stored open drew 0.82 mA from the rail once the gates were open. They now store shut and are set while the late enable is low, and draw under 1 uA once open.

## Gate enable settled too late at ss_cold

A gate enable taken straight from a flip-flop on the receiver's falling edge has only the receiver's low half-period to settle, about 150 ps at ss_cold, where the clock buffer took 40 to 60 ps and the flip-flop 90 to 120 ps. At ss_cold the ph90 enable rose 8 ps before its set window opened, and the first ph90 pulse was 96 ps long (clock path bench, outside CI). A separate light clock taken from the receiver's first inverter left that inverter too weak at ss_cold (the flip-flop clocks swung only 0.5 to 1.6 V and the hand-offs took several cycles). The enable now passes a latch that is open while its receiver is low and holds while it is high, fed by the phase's last flip-flop, which is clocked by the phase's rising edge. The first latch, with 1.5 um devices, raised the enable only to 0.6 V within the low half at tt. Its devices are now 5 and 2.5 um, and its keeper's sense inverter trips low so that the keeper helps a rising enable home.

## Flip-flop clock overloaded at ss_cold

The ph0 clock carried the synchroniser, the three delay flip-flops, the hand-off flip-flop, the prescaler and 20 fF of route, and at ss_cold it swung only 0.49 to 1.65 V with a low half of 93 ps, so the flip-flops missed cycles. The clock is now a copy of r buffered in two stages (2 and 5 um NMOS), the synchroniser moved to ph270 with one more hand-off to ph0, and the prescaler takes the ph180 clock, whose rising edge comes with r0's.

## Pair too weak for the swing at slow and hot

With the footer added at the first pair size (6 and 16.2 um) and its gate held at 1.7 V, the lines swung 0.90 V at ss, 1.71 V, 100 C (core with an ideal 1.45 V rail and a fixed footer gate, outside CI). A wider 24 um footer gave 0.96 V, and the pair at 1.5 times its size 1.14 V at 17.9 mA. The line runs close to square there, so the swing needs about its own value over Rp in current rather than the 14.5 mA the sine estimate gave. The pair is now 1.6 times its first size (9.6 and 25.92 um) with a 24 um footer, which reaches 1.17 V with the footer fully on, and the lap was cut from 12 to 11 mm to hold the frequency.

## Swing target read through the wrong ratio

The first detector divided the 1.15 V target by its coupling ratio instead of multiplying, so its target tap asked for about 1.49 V and the loop drove the footers on until the pair limited the swing (1.34 V at tt on the core run). The taps were recomputed from the ratio the run showed, and then once more from the swing at taps 0 and 14, which the detector at tap 7 reads about 5% high.

## Detector reference drifted after enable

The coupled inputs were biased from the same divider that made the target taps. At enable the lines' common mode steps, the coupling capacitors carried the step into that node, and the taps followed it with the divider's 100 ns time constant, so the target moved by about 2% over the first 50 ns. The coupled inputs now take their bias from a separate divider on the compensator rail, which recovers within about 15 ns, and the taps from vref see no line signal.

## Switched integrator tails kicked the bias

The integrator was held by switching off the sources of its tail devices. At release their sources fell by half a volt, and their 0.3 pF of gate capacitance pulled nbias down, which the bias filter's 30 ns time constant then spread over every current of the macro and over the detector's followers. The tails now run all the time and are steered, to the pair when running and to VDD when held.

## Integrator too slow through the detector

The first integrator was a low-threshold NMOS pair at 40 uA a side, degenerated by 13 kohm and then 2 kohm, into the 2.7 pF of the footer gates. The detector passes only about a third of a footer-gate step back to its output, far less than the 0.43 assumed, so the loop's time constant came out near 20 ns. At ff_hot the low-threshold pair also sat in triode, with its source near 0.7 V under fb, which left an offset of several millivolts. The swing crept by about 6% over the 50 ns after the shorts opened (core runs at tt, ss_cold and ff_hot, outside CI). The pair is now standard-threshold and undegenerated at 200 uA, and the same runs settle within about 20 ns, with some ringing at ss_cold.

## Start-up slowed by the preset at ff_hot

With the preset replica at 70 uA and a 10 ns time-out, the lines at ff_hot ran at 0.97 V from the preset, under the 90% that releases the loop, until the time-out, and the loop then took them to their final 1.15 V. The start time read 16.0 ns against the 15 ns row (startup, ff_hot, outside CI). The time-out is now about 5 ns after the shorts open and the replica carries 80 uA, and the same run reads 10.4 ns.

## Preset buffer starved at ss_cold

The preset's buffer had a standard-threshold PMOS pair. At ss_cold, with the preset near 0.8 V and VDD at 1.71 V, the pair's common source sat within a millivolt of VDD, so its tail carried almost nothing and the buffer held the footers only through its leakage (operating point at the three corners, outside CI). A wide low-threshold pair in weak inversion leaves 0.16 V across the tail there.

## Supply current stretch row

The 15 mA stretch row stays missed. At tt the lines need about 11 to 12 mA for the 1.15 V target, because they run close to square and the swing approaches I·Rp with Rp near 100 ohm, and the clock path on the receiver rail draws about 6.5 mA, so the two alone pass 15 mA. Three attempts are recorded. The amplitude loop at its 1.15 V target gave 20.87 mA (startup at tt in the sign-off run of f4d79a0), against 21.31 mA with the array's current left to its devices. A smaller flip-flop clock buffer in the receivers saved about 0.45 mA but was reverted, because the ph0 gate latch came a cycle late at ss_cold. The loop's target lowered to the 1.0 V of the line swing row gave 19.22 mA and a swing of 1.004 V (startup at tt on a copy of 402fa06 with the target taps moved, outside CI).

## Quench that no longer held the ring

With the footers at the preset the quenched lines rest near 0.87 V instead of 0.65 V, because the footers limit the array's current, so the standard-threshold shorts had about 30% less overdrive, while the pairs had grown to 1.6 times their first size. With the shorts closed the ring then held a 0.5 V differential oscillation at 3.03 GHz at tt, ss_cold and ff_hot, grown from a 2 mA push or, in the powerup run, from the VDD ramp, and the receivers switched throughout, which also made the powerup run about three times slower (core with the shorts closed and the footers at the preset, and powerup to 560 ns with every node saved, both outside CI). The shorts are now low-threshold devices of the same size, and the same push decays to under a microvolt within 10 ns at all three corners.

## Disable as the gates opened

A fall of en within about half a nanosecond of a start's first output edge cut pulses and let stray ones out of order. Nine starts at tt, each disabled at its own instant from 1.0 ns before to 0.5 ns after the first ph0 edge, gave 5 order faults and a shortest pulse of 63.5 ps (disable_window in one record on 6c3c8c6, schematic with the extracted pair, outside CI). busy rose only a cycle after ph270's gate input had opened, so a disable before then dropped the late enable at once and the clear cut the gates already open in mid-pulse. With the late enable low the flip-flops' set lost to a low d while the receivers still clocked, so busy rose again and quench control raised the late enable once more before its timeout, which reopened the shorts and released two stray pulses. Three changes mend it. The set now cuts the first stage's pull-down, so it wins whatever d and the clock do. busy only holds the late enable through an and with the late enable itself, so it can never raise it again while en is low. busy rises as synced opens, and the entry holds the chain open from then until b270 has opened, so a disable that lands as the gates open lets all four open and then shut in order with whole pulses. The longest shutdown, a disable just after synced opens, is then about 13 cycles, so the quench timeout was lengthened to 6.3 ns or more (quench control alone, outside CI).

## Flip-flops that missed cycles at slow transistors with low passives

At ss, 1.71 V, -20 C with low resistors and capacitors, where the ring runs at 3.26 GHz, ph270's first pulse came a cycle late at every start: 1 order fault in the startup bench, which the own configuration signoff/crossing_order.toml now holds at that corner. The flip-flops' internal nodes, saved in a run of the startup bench at that corner on 5b9abf6 (whole macro, schematic with the extracted pair, outside CI), showed the cause. Each flip-flop's second stage is discharged every cycle while it stores shut and must be precharged again in the low half of its clock, about 125 ps there, and its 2 um precharge device charged its 20 fF only to 0.77 to 0.98 V by the next rising edge. With n2 half charged the output stage fought itself, so a falling q stalled near 0.7 V, and a hand-off reached the next flip-flop late or went over on the next edge. The hand-offs into b90 and b270 and one of ph0's hold-back stages each lost a cycle, so ph0, ph90 and ph180 were one cycle behind the plan and ph270 two. The latch inputs themselves reach every phase's latch at the same point of its own cycle (0.54 of a period after the receiver's rising edge for d0c and 0.58 for b270's output, in a bench of the clock path alone with ideal line voltages, outside CI), so ph270 had no less margin there by structure. The precharge device is now 5 um times the flip-flop's strength, and b270's second stage then stands at 1.60 V at each rising edge of its clock (the same clock-path bench). The startup bench then counts no order fault at that corner and at tt, ss_cold, ss_hot and ff_hot, and the late ph270 of the startup at ss_hot is gone too (signoff sim of each, outside CI).

Three structural changes were tried first in the same clock-path bench and left out. A gate latch open everywhere outside its set window gave nothing, because the latch input only arrives at about half a period, after the extra opening. Clocking the flip-flops from pre, in parallel with r, to take out the 90 to 118 ps by which ck trails r at every corner, loaded the receiver's first inverter so far that the receivers stopped switching at ss with low passives. Taking each gate latch's input from a last flip-flop clocked by the preceding phase, a quarter period earlier, with a latch twice as strong, cleared the starts at ss_hot in the whole macro (reenable, no order fault, shortest pulse 124.6 ps), but each disable at ss_cold then released one extra round of ph0 to ph180 after ph270's last pulse (reenable, 4 order faults).

The larger precharge changed the shutdowns at that corner. In disable_window there (signoff sim, outside CI), eight of nine shutdowns now end with a round of ph90, ph180 and ph270 after ph0's last pulse, where every shutdown had ended in whole rounds, and three of the nine starts put ph90's first pulse before ph0's; the bench's order row was missed before too (7 and 4 order faults against 9 and 5). At ss_hot the starts of reenable and disable_window now put ph90's first pulse, 61.5 to 90 ps long, before ph0's, where ph270's came a cycle late. Both stand in the pending list.

## Order faults not counted ahead of ph0's first pulse

The phase-order count of the startup, powerup_enable_tied, reenable and disable_window benches dropped every rising edge before ph0's first of the record, so a pulse of another phase ahead of ph0's first pulse after power-up was never counted, while the same pulse at a later start was. The startup rows at ss_hot and at ss, 1.71 V, -20 C with low passives and the enable-tied row at ss_hot therefore read 0 where the outputs opened ph90, ph0 or ph90, ph180, ph0. The count now starts at en's first rising edge with ph0 due first, and the tests hold it on records with such a pulse. On the circuit of 1f1bd74 it gives 2 order faults in the startup bench at ss_hot and at that crossing, 2 in powerup_enable_tied at ss_hot, and 9 and 6 in disable_window at the crossing (signoff sim of each, outside CI), and those rows stand in the pending list.

## Enables and hand-offs too slow at slow transistors

At ss_hot and at ss, 1.71 V, -20 C with low passives (3.26 GHz, period 307 ps) every start put a short ph90 pulse, and at some starts a ph180 pulse, before ph0's first, and at the crossing disables ended with ph0 a cycle early. A clock-path bench with sinusoidal ideal line voltages at the macro's frequency at each corner, the four output loads and the flip-flops' and latches' nodes saved (build scratch, outside CI, not committed), gave two causes.

Each gate latch took its input from a flip-flop clocked by its own phase, which settled 0.45 to 0.6 of a period after the receiver's rising edge, just as the latch opened, and the latch then raised its enable too slowly for the load it drives, the set stack's 5 um device and the keeper. At the crossing en0 rose from 0.22 to 1.18 V in the 110 ps low half of r0 and then sagged to 1.11 V while r0 was high, pulled by the set stack's coupling against the keeper's 0.5 um long pull-up, and reached the rail only over two to three cycles; at ss_cold and ff_cold the enables reached 80% of the rail only 25 to 68 ps before their set window. Which phase first meets its set window with a full enable was then a race, and a set with a partial enable gives a short first pulse. Each phase's flip-flops are now clocked by the preceding phase's receiver, so the latch input settles 0.2 to 0.5 of a period after the phase's own rising edge, while the latch still holds; the latch's series PMOS are 10 um instead of 5 um and the keeper's pull-up is 0.15 um long. On that circuit (signoff sim on a copy of the tree, outside CI) the startup bench counts no order fault at ss_hot and at the crossing, powerup_enable_tied none at ss_hot, reenable none at tt, ss_cold and ss_hot with shortest pulses of 160.0, 143.9 and 133.3 ps, and disable_window none at ss_hot with 133.2 ps; the startup duty reads 49.8 to 50.0% at tt, 46.6 to 46.8% at ss_cold and 39.3 to 39.6% at ss_hot.

A rising shut still misses its hand-off at the crossing, so in disable_window there seven of the nine shutdowns end with one more ph270 pulse, three of them with ph180 and ph270, after the others' last (4 and 3 order faults in the two parts, shortest pulse 73.5 ps, signoff sim on the same circuit); every start there is in order. The hand-off has a cycle and a quarter, 383 ps, for the sending flip-flop's clock to q (97 to 142 ps for a rising q), its two-inverter delay (114 ps) and the receiving flip-flop's setup. That setup is about 150 to 160 ps there, because the receiving first stage rises through two PMOS in series only while its own clock is low, ck is high for 61% of the period, and it stays under 0.7 V only about 90 ps a period. The two-inverter delay cannot simply shrink, since at ff_cold and ff_hot a falling q already reaches the next flip-flop only 50 to 60 ps after that flip-flop's own edge a quarter period later, which it must miss.

Five changes to the hand-off were tried in the clock-path bench and not kept. (1) The gate latch's input taken from the preceding phase's last flip-flop while every flip-flop kept its own phase's clock, with ph0's from four new flip-flops on ck270 after synced: 21 order faults at the crossing and 3 at ss_cold, because the new load on synced made its hand-off into b0 later. (2) Each hand-off through a clocked input stage that passes only while the sending phase's clock is low, with the sending flip-flop's two-inverter delay removed: every hand-off landed at 1.2 to 1.3 periods at ff_cold and ff_hot, but at the crossing the receiving first stage rose only to 0.95 V in its clock's low phase although its input had fallen 100 ps before, the opening hand-offs now charged through the clocked stage's PMOS over several cycles, and the hand-offs took 2.1 to 3.5 periods (3 order faults); a 9 um ck pull-down on top changed nothing. (3) Both clock stages of each receiver doubled (cka 4 and 12 um, ck 10 and 30 um): every hand-off at the crossing took 1.22 to 1.40 periods, but the heavier load on r collapsed the outputs' swing there (20 order faults, a 2.9 ps pulse); the ck stage alone at 8 and 24 um behind the present cka stage left ck swinging only 0.87 to 1.69 V and no gate opened. (4) The hand-off flip-flops' first stage 1.6 times wider: the hand-off from synced still took 2.1 periods at the crossing, because synced's heavily loaded q and its two-inverter delay bring its data to b0 in the middle of ck270's low phase. (5) The two-inverter delay skewed, fast for a rising and slow for a falling q (2 and 1.2 um, then 0.5 and 4 um), with the input inverter 3 and 1.5 um: a rising q reached the next flip-flop 75 instead of 115 ps later at the crossing, but a falling q took 250 ps and the opening hand-offs then lost a cycle at ss_cold, ss_hot and the crossing. The rows stay in the pending list; a mend needs the clock path's flip-flops, their clock load (14 um of gate a flip-flop) and the receivers' clock stages reworked together.
