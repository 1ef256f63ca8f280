# mallow-rotor datasheet

mallow-rotor is a rotary traveling-wave oscillator clock macro in SKY130 for an application processor's core clock. It runs near 3 GHz from a VDD of 1.71 to 1.89 V that it shares with switching logic, and it delivers four rail-to-rail phases at 0, 90, 180 and 270 degrees. The resonator is a pair of met5 lines, A and B, laid out as a ring of 28 sections and closed through a Möbius crossing, so a wave travels the lap twice in each period. Twenty-eight cross-coupled inverter pairs of low-threshold devices, one per section, replace the energy that the line loses. They run from a regulated 1.45 V rail, so that logic noise on VDD does not reach the resonator.

While the macro is disabled, a switch at every section shorts line A to line B and holds the whole array at its metastable point. At enable the shorts open and a direction kick launches the wave. The kick sinks current from line B at section 10 and, a quarter-lap travel time later, from line A at section 3, so the two waves running toward higher section numbers add and those running the other way cancel. The wave then grows from the point of highest gain and settles within a few nanoseconds. Four self-biased receivers on a second regulated rail at 1.60 V turn the line voltages at taps 0 and 14 into clocks. Each phase leaves through a glitch-free gate and a set-reset stage on the receiver rail and an output driver whose final stage is on VDD. A prescaler and a small synthesised sequencer count the ring's first cycles and then open the gates.

```
 vdd, vref, iref
   │
   ├─> compensator regulator ─> railc 1.45 V ─> compensator array, 28 pairs <─ quench
   │          │ good_c                      footers (fb) ▲ ║
   │          │          amplitude loop, target from vref ┘ ╟─> swing detector at tap 7
   │   quench control (en, good_c, good_r) ─> kick ════ ring, 28 sections, lines A and B
   │          ▲ good_r                                    ║ taps 0 and 14
   ├─> receiver regulator ─> railr 1.60 V ─> receivers ×4 ─> gates and set-reset stages ×4 ─> drivers ─> ph0 ph90 ph180 ph270
   │                                              │                ▲ open
   └──────────────────────────────────────────> prescaler /8 ─> sequencer ─> ready
```

The ring is a lumped model of the line and is not drawn. The compensator pair is the drawn block of the macro, and every other block is a hand-written SPICE schematic. The lap is 11 mm of 40 µm lines with a 40 µm gap over a met1 ground.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | Supply, shared with switching logic |
| vss | supply | 0 V | Ground and substrate |
| en | input | VDD CMOS | Enable. High releases the ring and fires the kick |
| vref | input | 1.20 V | Reference for both regulators and the swing target; must be at 1.20 V before en rises |
| iref | input | 10 µA | Bias current, sunk by the macro from VDD |
| ph0, ph90, ph180, ph270 | output | VDD CMOS | Clock phases. Low while disabled and until released |
| ready | output | VDD CMOS | High once the sequencer has raised open, 2.4 to 3.2 ns before the first ph0 edge |

The whole-macro benches drive en through a kit inverter (sky130_fd_sc_hd__inv_2) from VDD with edges near 100 ps, feed vref through 1 kΩ, and load each phase with 50 fF of wire and the input of a sky130_fd_sc_hd__clkbuf_16, as a processor's clock tree would.

## Operation

The figures in this section are from the sign-off run of f4d79a0, schematic with the extracted pair, unless another run is named.

### Enable and start-up

The quench control ANDs en with the good signals of both rails into the internal enable. The late enable follows it up, the A-to-B shorts open, and the kick fires once the shorts of the quarter that holds section 10 have opened. The lines grow from their common mode, near 0.87 V with the footers at the preset, to the swing that the amplitude loop sets. ph90 lags ph0 by a quarter period when the wave runs in the commanded direction (the direction rows of the table), and a reversed wave would read 270 degrees.

### Amplitude loop

Each pair's NMOS sources meet in a tail node above a 24 µm footer, and the 28 footer gates share one net, fb. A detector at tap 7 couples both lines through 30 fF onto a bias taken from the compensator rail and follows their lower excursion with two PMOS followers. The same follower sits on two taps of a divider from vref, one for the 1.15 V target and one for 90% of it, so the followers' gate-source voltages cancel. An NMOS pair at 200 µA compares the detector with the target and integrates the difference on the footer gates.

While the shorts are closed, and from power-up on, a buffered replica of one footer finger at 80 µA holds fb at a preset, so the quenched array carries about 10 mA at tt and the kick meets an array with gain. After the shorts open the integrator starts from that preset once the swing first reaches 90% of target, or about 5 ns later if it does not. The swing then settles near 1.15 V at every corner. The loop's response to a 5% step of its target is shown by the loop_step bench in the running core (table above). A slower drift of 2 to 4% follows over the next 50 ns, which the detector at tap 7 does not see at taps 0 and 14.

### Ready and the first pulses

The prescaler divides the ph180 receiver's flip-flop clock, whose rising edge comes with r0's, by eight and clocks the sequencer, whose reset is the internal enable. After a two-stage synchroniser and four prescaled cycles the sequencer raises open and ready together. open is synchronised on the ph180 receiver and handed from phase to phase through flip-flops, each phase's clocked by the preceding phase's rising edge, a cycle and a quarter a hand-off, and ph0, ph90 and ph180 are held back three, two and one further cycles. Each gate's latch, open while its receiver is low, then passes the enable, which its flip-flop has settled a quarter period earlier, to its set-reset stage. The first pulses leave in the order ph0, ph90, ph180, ph270 within one period.

| From en rising (startup bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ready rises | 17.4 ns | 23.8 ns | 16.3 ns |
| First ph0 rising edge | 19.9 ns | 26.5 ns | 18.7 ns |
| First ph270 rising edge | 20.1 ns | 26.8 ns | 19.0 ns |

ready is generated on the prescaled clock, which is asynchronous to the processor's clocks, and must be synchronised before use. Logic that needs running clocks must allow for the 2.4 to 2.7 ns between ready and the first ph0 edge (startup, sign-off run of 50d7b66).

### Disable

When en falls, the internal enable falls and the sequencer drops open and ready at once. The clock gates then shut in phase order, each after completing the pulse in progress. One cycle after the last gate has shut, the late enable falls, which clears the gate latches and the set-reset stages and closes the shorts. The late enable then stays low until en rises again. An RC timeout in the quench control closes the shorts on its own if the ring has stopped and no gate reports back, 6.6 ns (tt), 8.1 ns (ss_cold), 10.3 ns (ss_hot) and 6.3 ns (ff_hot) after en falls (quench control alone with busy held high, outside CI).

en may fall at any instant, also while the gates are opening. Once the synchroniser has passed open, before the first output edge, the opening runs to its end, so all four gates open in phase order and then shut in phase order, with whole pulses. A disable before that point opens no gate. The disable_window bench starts the macro nine times and disables each start at its own instant, 0.19 ns apart over 1.52 ns around its first output edge, and counts pulse widths over the whole record and order faults from en's first rising edge on, with ph0's pulse due first, so a pulse of another phase ahead of ph0's first counts.

| Figure (disable_window, instants from 1.10 ns before to 0.42 ns after the first ph0 edge) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Order faults, nine starts with their disables | 0 | 0 | 0 | 0 |
| Shortest output pulse | 160.0 ps | 143.7 ps | 133.2 ps | 162.0 ps |
| Toggles from 4.5 ns after each fall of en | 0 | 0 | 0 | 0 |
| Longest time from en falling to the last output edge | 3.84 ns | 4.05 ns | 4.11 ns | 3.87 ns |

The figures are from the sign-off run of 50d7b66 (schematic with the extracted pair), the last row read from its waveforms. Every start opens with ph0 and every shutdown ends in whole rounds in phase order at all four corners. At ss, 1.71 V, -20 °C with low passives, a crossing outside the locked corners, the shutdowns are not all in order (section Limitations).

The table's instants start after the synchroniser has taken open. A disable that lands earlier, once open has been taken, also lets the whole opening run, with its first output edge after en has fallen. Its last output edge then comes later than the table's longest time, by as much as en fell earlier, so the table's longest time is no bound on the time after which the clocks have stopped.

The disable latency of a disable while the outputs run, from en falling to the last output edge, is 3.49 ns at tt, 3.71 ns at ss_cold, 3.94 ns at ss_hot and 3.26 ns at ff_hot (reenable latency_ns over the 20 ns disable, one instant of en, sign-off run of e9f5345). The reenable bench counts the phases' rising edges out of order over its whole record from en's first rising edge, both disables included, and finds none at any corner (sign-off run of 50d7b66). The reenable bench counts output toggles from 4.5 ns after each fall of en. A disable shorter than the latency does not quench the ring. ready falls with en, and the outputs return once the sequencer has counted again.

### Power-up

Both regulators run whenever VDD is present, whatever en does. Each one reports its rail good through a comparator with hysteresis, set to rise at 97% and fall at 95% of the rail's target. With en tied high, the ramp must be as fast as the 100 ns of powerup_enable_tied. Otherwise hold en low until VDD is within its range and vref is at 1.20 V, because on a slow ramp the rails read good while VDD is too low for the ring to oscillate, and the kick then fires and leaves the ring stopped. With en tied high through a 100 ns ramp, vref ramped with VDD over the same 100 ns and iref a constant 10 µA, the first ph0 edge followed at 437 ns (tt), 462 ns (ss_cold) and 434 ns (ff_hot) after the ramp began (powerup_enable_tied, sign-off run of 1f1bd74). With iref ramped too, the first ph0 edge came at 519 ns (tt) and 544 ns (ss_cold) (powerup_enable_tied with a ramped iref, outside CI).

During the ramp the outputs are held low by a header and a pull-down in each output driver until the receiver rail is good. They stayed below 0.11 V (tt), 0.12 V (ss_cold) and 0.14 V (ff_hot) over the first 0.8 µs of the powerup bench, with en low.

### Outputs while disabled

While en is low every phase and ready are driven low. In the reenable bench, from 4.5 ns after en fell until it rose again, the phases stayed within 8 mV of ground at every corner. The array stays powered at its metastable point and the regulators keep both rails up, so the next enable needs no power-up.

## Electrical characteristics

The table holds every row of the configuration signoff/rotor.toml, with its locked limits. Rows that a corner does not judge show a dash, and rows with no figure in the run show "not run". Every deck bench simulates the schematic of each block with the compensator pair taken from its extracted layout (capacitance only) in all 28 sections. signoff's own table calls these runs schematic. The benches include spice/rotor.spice and spice/comp_array.spice above the listed pair, whose layout signoff extracts. The rows from the downward supply step on are the project's own. The corners are tt (1.80 V, 25 °C), ss_cold (1.71 V, −20 °C, high R and C), ss_hot (1.71 V, 100 °C, high R and C) and ff_hot (1.89 V, 100 °C, low R and C). A row judged over several runs at a corner (disable_window's two parts) shows the range of its runs. The status is signoff's own verdict, and a stretch row gates nothing.

<!-- table: generated by doc/datasheet_tables.py from sign-off run of 50d7b66; do not edit -->
| Row | Bench | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| Peak-to-peak swing of each line at each tap | startup | at least 1 | V | 1.148 | 1.110 | 1.068 | 1.153 | met | schematic with comp_pair extracted |
| Enable to 90% of final swing, worst line and tap | startup | at most 15 | ns | 5.433 | 6.504 | 12.66 | 11.57 | met | schematic with comp_pair extracted |
| Lag of phase 90 behind phase 0 (reverse rotation reads 270) | startup | 45 to 135 | deg | 88.76 | 87.89 | 89.02 | 89.18 | met | schematic with comp_pair extracted |
| Output rising edges out of the order 0, 90, 180, 270 after enable | startup | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Output swing as a fraction of VDD, worst phase | startup | at least 0.9 |  | 1.051 | 1.038 | 0.9948 | 1.037 | met | schematic with comp_pair extracted |
| Oscillation frequency | startup | 2.7 to 3.3 | GHz | 3.037 | - | - | - | met | schematic with comp_pair extracted |
| Mean VDD current while oscillating | startup | at most 30 | mA | 21.10 | - | - | - | met | schematic with comp_pair extracted |
| Mean VDD current while oscillating (stretch) | startup | at most 15 | mA | 21.10 | - | - | - | missed (stretch) | schematic with comp_pair extracted |
| Frequency shift after a VDD step, 20 cycles from 50 ns after the step | vdd_step | at most 1.5 | % | 0.1564 | 0.1004 | 0.3060 | 0.2299 | met | schematic with comp_pair extracted |
| Frequency shift after a VDD step (stretch) | vdd_step | at most 0.5 | % | 0.1564 | 0.1004 | 0.3060 | 0.2299 | met (stretch) | schematic with comp_pair extracted |
| Peak-to-peak period deviation over two periods of 50 mV, 50 MHz VDD ripple | ripple | at most 3.5 | ps | 1.282 | 3.203 | 1.390 | - | met | schematic with comp_pair extracted |
| Worst loop phase margin of the regulators, each with its own load (the compensator array quenched and running, and the receivers) | reg_loop | at least 45 | deg | 71.71 | 81.55 | 86.85 | 76.95 | met | schematic with comp_pair extracted |
| Rail settling after VDD power-up | powerup | at most 2 | us | 0.4145 | 0.4685 | 0.4818 | 0.5009 | met | schematic with comp_pair extracted |
| Output toggles during power-up with enable low | powerup | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Direction at the first enable after power-up from zero | powerup | 45 to 135 | deg | 89.41 | 87.58 | 88.70 | 89.22 | met | schematic with comp_pair extracted |
| Output toggles while disabled between enables | reenable | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Direction after each re-enable | reenable | 45 to 135 | deg | 88.89 | 87.92 | 89.06 | 89.32 | met | schematic with comp_pair extracted |
| Measured compensator gm over the loss-compensation figure | comp_gm | at least 1 |  | 3.846 | 2.685 | 2.025 | 3.956 | met | schematic with comp_pair extracted |
| Duty cycle, lowest phase, untrimmed mismatch | duty | at least 45 | % | 46.78 to 49.44 (10 samples) | - | - | - | met | schematic with comp_pair extracted |
| Duty cycle, highest phase, untrimmed mismatch | duty | at most 55 | % | 49.15 to 52.27 (10 samples) | - | - | - | met | schematic with comp_pair extracted |
| Direction under mismatch | duty | 45 to 135 | deg | 81.81 to 94.42 (10 samples) | - | - | - | met | schematic with comp_pair extracted |
| Model frequency against the transistors at the same corner | model | at most 2 | % | 0.3982 | 0.7015 | 0.8423 | 0.8458 | met | model against the core's schematic with the extracted pair |
| Failed checks of the sequencer testbench around the model | sequencer | at most 0 |  | 0 | - | - | - | met | model with the RTL and with the synthesised gates, Icarus |
| Unknown outputs after reset in Icarus | sequencer | at most 0 |  | 0 | - | - | - | met | model with the RTL and with the synthesised gates, Icarus |
| Worst setup slack of the routed sequencer, slow and fast corners | sequencer_flow | at least 0 | ns | 0.1567 | - | - | - | met | routed sequencer, OpenROAD |
| Worst hold slack of the routed sequencer, slow and fast corners | sequencer_flow | at least 0 | ns | 0.2018 | - | - | - | met | routed sequencer, OpenROAD |
| Routing and design-rule violations of the sequencer | sequencer_flow | at most 0 |  | 0 | - | - | - | met | routed sequencer, OpenROAD |
| Frequency shift after VDD steps down from 1.89 to 1.71 V with a 100 ps edge, 20 cycles from 50 ns after the step; supply_step holds the upward step | vdd_step_down | at most 1.5 | % | 0.1138 | 0.3798 | 0.1245 | 0.02439 | met | schematic with comp_pair extracted |
| Stretch bound on the downward step | vdd_step_down | at most 0.5 | % | 0.1138 | 0.3798 | 0.1245 | 0.02439 | met (stretch) | schematic with comp_pair extracted |
| Shortest output pulse over two disables and three enables, so no gate cuts a pulse short | reenable | at least 100 | ps | 160.0 | 143.9 | 133.3 | 161.9 | met | schematic with comp_pair extracted |
| Rail settling after VDD power-up, against 1.45 V and 1.60 V instead of each rail's own final value | powerup | at most 2 | us | not run | not run | not run | not run | not run | schematic with comp_pair extracted |
| Mean VDD current while oscillating, at every corner | startup | at most 24 | mA | 21.10 | 19.65 | 23.49 | 22.99 | met | schematic with comp_pair extracted |
| Peak-to-peak swing of each line at each tap, against the 1.15 V the amplitude loop aims at | startup | at least 1.1 | V | 1.148 | 1.110 | 1.068 | 1.153 | missed | schematic with comp_pair extracted |
| Rising edges out of phase order over the whole reenable run, every disable and re-enable included | reenable | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Time for the swing at tap 7 to settle within 10% of a 5% step of the amplitude loop's target, in the running core | loop_step | at most 30 | ns | 24.34 | 21.73 | 28.01 | 26.77 | met | schematic with comp_pair extracted |
| Smallest lag of tap 14 behind tap 0 after 2 ns off, at eight disable instants an eighth of a period apart (the core alone, with busy low) | reenable_core | at least 45 | deg | 89.67 | 89.71 | 89.21 | 89.24 | met | schematic with comp_pair extracted |
| Largest lag of tap 14 behind tap 0 in the same runs (reverse rotation reads 270) | reenable_core | at most 135 | deg | 89.77 | 89.79 | 89.48 | 89.28 | met | schematic with comp_pair extracted |
| Largest phase step between neighbouring disable instants of reenable_core, so that the eight cover the period | reenable_core | at most 55 | deg | 47.15 | 48.07 | 48.25 | 47.76 | met | schematic with comp_pair extracted |
| Receiver rail under its running load, mean over the final window of the startup run, at least 1% under 1.60 V | startup | at least 1.584 | V | 1.593 | 1.593 | 1.589 | 1.588 | met | schematic with comp_pair extracted |
| Receiver rail under its running load, mean over the final window of the startup run, at most 1% over 1.60 V | startup | at most 1.616 | V | 1.593 | 1.593 | 1.589 | 1.588 | met | schematic with comp_pair extracted |
| Lowest receiver rail after ready below its mean over the 2 ns before ready, as a share of 1.60 V, as the outputs start | startup | at most 2 | % | 0.4468 | 0.3412 | 0.6667 | 0.7426 | met | schematic with comp_pair extracted |
| Lowest duty cycle of the four phases without mismatch, final window of the startup run | startup | at least 45 | % | 49.81 | 46.57 | 39.27 | 50.83 | missed | schematic with comp_pair extracted |
| Highest duty cycle of the four phases without mismatch, final window of the startup run | startup | at most 55 | % | 49.96 | 46.84 | 39.61 | 51.17 | met | schematic with comp_pair extracted |
| Output toggles while VDD ramps from zero in 10 ns with en low, until 600 ns | powerup_fast | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Output toggles before ready with en tied high through the 100 ns VDD ramp | powerup_enable_tied | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Lag of ph90 behind ph0 at the end of the run with en tied high through the VDD ramp | powerup_enable_tied | 45 to 135 | deg | 89.22 | 86.85 | 88.48 | 89.28 | met | schematic with comp_pair extracted |
| Rising edges out of phase order from en rising, ph0 due first, with en tied high through the VDD ramp | powerup_enable_tied | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Verilator lint errors of the behavioural model | sequencer | at most 0 |  | 0 | - | - | - | met | model with the RTL and with the synthesised gates, Icarus |
| Frequency of the core with its receivers in the model bench's transistor run, at every corner | model | 2.7 to 3.3 | GHz | 3.037 | 2.997 | 2.885 | 3.026 | met | model against the core's schematic with the extracted pair |
| Rising edges out of phase order over nine starts, each disabled at its own instant within 1.5 ns of its first output edge | disable_window | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
| Shortest output pulse over the same nine starts and disables | disable_window | at least 100 | ps | 160.0 | 143.7 to 144.3 | 133.2 to 133.3 | 162.0 | met | schematic with comp_pair extracted |
| Output toggles from 4.5 ns after each fall of en until it rises again, over the same nine starts | disable_window | at most 0 |  | 0 | 0 | 0 | 0 | met | schematic with comp_pair extracted |
<!-- end of table -->

The nominal rail settling row reads "not run" because signoff records no figure for a row once a corner gives none. At ss_hot the receiver rail ends the powerup run's disabled span at 1.6164 V, 1.03% over 1.60 V, so no settling time against nominal exists there. The same run's logs give 0.384 us at tt, 0.431 us at ss_cold and 0.709 us at ff_hot.

The run is `.ci/run` on a clean clone of commit 50d7b66 with `../shared` beside it and an empty HOME (SIGNOFF OPEN, exit 0: every row missed is on the pending list, and every such miss is at ss_hot). The sections below cite it unless they name another run.

## Supply current

| VDD current | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Running, mean over whole periods at the end of the startup run, 35 to 40 ns after ready | 21.10 mA | 19.65 mA | 22.99 mA | startup idd_ma |
| Disabled, en low | 9.99 mA | 5.12 mA | 14.03 mA | startup idd_disabled_ma |

Both figures are from the startup bench in the sign-off run of 50d7b66 (schematic with the extracted pair). The disabled figure is the mean of the VDD current from the start of that run to en rising (5 ns), from an operating point that converged through gmin stepping at each corner. It includes the bench's enable inverter and phase loads and the 10 µA of iref. Most of it is the quenched array at the preset that the amplitude loop holds while the shorts are closed, about 10 mA at tt, which varies with the corner because the replica sets the footers' gate voltage and the quenched footers run at a lower drain voltage than the replica. The supply current row of the specification holds at tt only, and an own row holds the running current to 24 mA at every corner.

The running current splits by block as below, from the same stimulus with every block of the clock path and the array on its own ammeter (split_supply through `make split`, tt, circuit of b1d7f6e, outside CI). The receiver rail carries 6.71 mA against the 6 mA that the plan gives the clock path, and the row stands in the pending list.

| Block, running at tt | Current |
|---|---|
| Compensator array, from railc | 11.76 mA |
| Receivers, four, from railr, with their flip-flop clock stages | 4.88 mA |
| Gate flip-flops and latches, from railr | under 3 µA |
| Set-reset stages, from railr | 0.80 mA |
| Predrivers, from railr | 1.03 mA |
| Final output stages, from VDD into the ports' load | 1.61 mA |
| Regulators, bias, amplitude loop, quench control, prescaler and sequencer (the rest) | 1.01 mA |
| VDD, whole macro | 21.09 mA |

The flip-flops store their phase's shut state, so once the gates are open their clocked second stages no longer switch. The 15 mA stretch row is missed. The lines need about 11 to 12 mA for the 1.15 V target at tt, because they run close to square and the swing approaches I·Rp with Rp near 100 Ω, and the clock path adds about 6.7 mA. With the loop's target lowered to the 1.0 V of the line swing row the macro drew 19.22 mA at tt (startup on a copy of 402fa06 with the target taps moved, swing 1.004 V, outside CI), so no target that the rows allow reaches 15 mA (document Design failures, section Supply current stretch row).

## Resonator

The line model alone has a Q of 7.47 at 3 GHz at tt (7.60 at ss_cold, 7.43 at ff_hot), with R_total 15.4 Ω and L_total 6.10 nH for both lines over one 11 mm lap (comp_gm). Q is ωL_total/R_total of the line's series impedance, taken at 1 MHz from the model, whose met5 resistance does not depend on frequency. The line's own differential capacitance is 2.57 pF, and the extracted array with its footers at the preset adds 1.57 pF at tt.

| Oscillation frequency (startup freq_ghz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Schematic with the extracted pair | 3.037 GHz | 2.998 GHz | 3.026 GHz |

Only the tt figure is judged.

## Noise

The phase noise is an estimate from .noise, not a periodic noise analysis. ngspice has neither a periodic noise analysis nor noisy devices in a transient run. The estimate takes the array's noise at its metastable point and the line's thermal noise from small-signal .noise runs and puts them into the linear time-invariant tank formula. The document Noise estimate gives the method and its limits.

| Figure, tt, circuit of d691cdc with the extracted pair (make noise) | Value |
|---|---|
| Phase noise at 1 MHz offset | −126.0 dBc/Hz |
| Noise factor of the array and line | 6.3 |
| Added jitter of one receiver | 96 fs rms |

## Behavioural model

model/rotor.sv is a timed real-number SystemVerilog model of the macro, module rotor, with the macro's ports. It runs in Icarus and instantiates the sequencer's RTL unchanged. Its frequency is 1/(2·sqrt(L_total·C_total))·sqrt(1 − R_total²·C_total/(π²·L_total)), with C_total the sum of the line's, the array's and the loads' capacitance. The first factor is the formula of the reference thesis (Rotary Traveling-Wave Resonant Oscillator in CMOS Technology, section 3.1), and the second is the delay that the line's loss leaves on a wave whose loss the array cancels, about 0.9% at a Q of 7.5. After the shorts open, the envelope grows at the rate (g_array − g_need)/(2·C_total), where g_need = R_total·C_total/L_total, until it reaches the swing that the amplitude loop holds. The ring never starts when g_array does not exceed g_need. The receivers' threshold, the prescaler, the hand-off of open, the gate latches, the set-reset stages and the disable sequence are modelled cycle for cycle on the transistor circuit.

The parameters are read from a plain text file named by the plusarg +params. Each line holds a name and a value in SI units (duty in percent), and `#` starts a comment. The names are l_total, r_total, c_line, c_array, c_load, g_array, swing, t_quench, t_path, duty, vdd_good and t_settle, each exactly once. A missing file, a missing, repeated or unknown name, or a value that does not parse stops the run with a non-zero exit. tests/cases/model/tt.params holds the transistor figures that the model bench fitted at tt, rounded.

```
iverilog -g2012 -o build/model.vvp model/rotor.sv rtl/sequencer.sv model/tb_frequency.sv
vvp build/model.vvp +params=tests/cases/model/tt.params
```

model/tb_frequency.sv enables the model at 5 ns, waits for ready and prints freq_ghz and ready_ns. The model's agreement with the transistors on frequency, at most 2% at each corner, is the row "Model frequency against the transistors at the same corner" of the table, whose bench takes the model's parameters from simulations of the same corner. A 52 ns run of the core with its receivers and the amplitude loop gives the transistors' frequency over its last 3 ns, by which time the loop has done most of its settling. The loop sets the swing, so the model takes the swing from that run, as half the peak-to-peak of the differential line voltage at taps 0, 7, 14 and 21, together with the footer gate voltage as the shorts open (the preset) and its mean over the last 3 ns. AC runs then give the line's R_total, L_total and C_line, the receivers' and kick sinks' load, and the extracted pairs' admittance with their footers at that mean and their sides held 0 to 1.5 V apart. The array's capacitance is its charge over the swing divided by the swing, because the lines run close to square waves. g_array is the pairs' conductance at their trip point with the footers at the preset, the gain with which the envelope grows until the loop takes over.

## Sequencer

The sequencer (rtl/sequencer.sv) is synthesised to kit cells and simulated as transistors in every whole-macro bench. Its clock is ph0 divided by eight, about 375 MHz, and it is timed against a 2.7 ns period. `signoff sim signoff/rotor.toml sequencer_flow --corner tt` takes it through the kit's stock OpenROAD flow (sky130hd) at a slow view (ss, 1.60 V, −40 °C) and a fast view (ff, 1.95 V, −40 °C), each with a 5% derate.

| Figure (sequencer_flow, commit d9972b6) | Value | Limit |
|---|---|---|
| Worst setup slack, slow view | 0.157 ns | at least 0 |
| Worst hold slack, fast view | 0.202 ns | at least 0 |
| Routing, antenna, electrical and KLayout DRC violations | 0 | 0 |

The flow's LVS fails as installed and is not run.

## Design choices

The figures in this section are from the sign-off run of f4d79a0, schematic with the extracted pair, unless another source is named.

### Frequency and the compensator's capacitance

The pair must supply the line's loss, g_need = R_total·C_total/L_total, and every pair adds its own capacitance to C_total. The ratio that matters is the pair's gm per capacitance against the line's R_total/L_total, which is 2.5 µS/fF for the met5 line at every corner. With the footers at the preset, the low-threshold pair gives 25.6 µS/fF at tt, 21.7 µS/fF at ss_cold and 23.7 µS/fF at ff_hot (comp_gm, array gm over array capacitance at 3 GHz). With gm per capacitance 9 to 10 times R_total/L_total, the array carries 2.7 to 4.0 times the loss while adding 44% (ss_cold) to 73% (ff_hot) to the line's capacitance, 61% at tt. The pair is 1.6 times its first size, so that the lines reach the 1.15 V target at slow transistors and 100 °C with the footers fully on, and the lap was cut from 12 to 11 mm to hold the frequency. By f = 1/(2·sqrt(L_total·C_total)) the loading takes the line's own 3.99 GHz down to 3.14 GHz at tt. The startup run gives 3.04 GHz, about 3% lower: the receivers, the kick sinks and the detector add capacitance that comp_gm leaves out, the array's capacitance over the swing differs from its value at the metastable point, and the loss that the array cancels still slows the wave. A pair whose gm per capacitance came close to R_total/L_total would need ever more capacitance for the same margin, and the frequency would fall with it.

Read as a bandwidth, gm/(2πC) of the pair is 4.1 GHz at tt and 3.4 GHz at ss_cold, above the frequency at which the ring runs at each corner. comp_gm takes gm as the admittance at 3 GHz, so the margin already includes the devices' own speed. The standard-threshold pair sits below threshold at the metastable point on a 1.45 V rail, and in the planted fault comp_pair_standard_vt it fails the gm margin row.

### Regulated rails

The compensators run from their own 1.45 V rail and the receivers and gates from a 1.60 V rail. Only the final driver of each phase runs from VDD. The error amplifiers' output stages are referenced to VDD, so each pass device's gate follows VDD ripple above the loop's crossover (reg_loop) and the rail rejects it. In the vdd_step bench, VDD steps by 180 mV in 100 ps and the compensator rail stays between 1.4385 and 1.4439 V at tt (1.4312 and 1.4350 V at ss_cold) from the step to the end of the run. With 50 mV, 50 MHz ripple on VDD, the compensator rail moves by 3.6 mV peak to peak at tt and 3.8 mV at ss_cold, and the receiver rail by 5.5 and 5.2 mV, a figure that also holds the receivers' own switching (ripple, 40 ns window). The frequency shift and period deviation rows of the table are the result. A fixed-rail run of the first cut's core at tt moved the frequency by about 0.5% for each 100 mV of compensator rail (document Design failures, section Rail droop after enable). By that figure the same 180 mV step on the array's own supply would move the frequency by roughly 0.9%.

### Direction kick

The line is reciprocal and the array symmetric, so the ring carries a wave in either direction equally well, and from the quenched metastable point both directions grow at the same rate. The bare ring therefore leaves the direction to mismatch and noise. The kick's two sinks, on B at section 10 and a quarter-lap travel time later on A at section 3, launch the wave toward higher section numbers and cancel the other, and the array's mode competition amplifies the lead. The direction rows of the table show the commanded direction at every corner, after power-up, after each re-enable, over ten mismatch samples and after 2 ns off at eight disable instants (reenable_core). A first cut of reenable_core once restarted the ring in reverse when the shorts opened on a few millivolts of the old wave (document Design failures, section Reverse restart with a few millivolts left), which shows that the ring holds a reversed wave as readily as the commanded one. No run without the kick has been made.

### Receivers as the ring's differential loads

Two receivers sit at tap 0 and two at tap 14, half a lap apart. At each tap one receiver takes A on its positive input and the other takes B, so lines A and B see equal loads at both taps. Each input is coupled through 53 fF of MIM capacitance to a gate biased through 41 kΩ at the amplifier's own level. The receivers therefore load the ring as balanced differential loads, like its own sections, and leave both lines of every section equal. The kick's two sinks are likewise identical, one on each line. comp_gm leaves the receivers' and the sinks' few tens of femtofarads out of C_total, which puts its computed need about 1% low.

## Plots

![Start-up at tt](startup.png)

Start-up at tt, with the lines at taps 0 and 14 and the four phases from en rising, and the phases over the last three periods (startup, sign-off run of 50d7b66, schematic with the extracted pair).

![Supply step at tt](supply_step.png)

VDD stepping from 1.71 to 1.89 V at tt and the frequency of each cycle, with the 20 cycles before the step and from 50 ns after it marked (vdd_step, sign-off run of 50d7b66, schematic with the extracted pair).

![Phases at three corners](phases.png)

The four phases over three periods at tt, ss_cold and ff_hot, with the duty of each (startup final window, sign-off run of 50d7b66, schematic with the extracted pair).

![Layout of the compensator pair](comp_pair_layout.png)

The drawn compensator pair with its footer, plotted from the layout of commit a366b02 (`make plot`); f4d79a0 changed only the quench switch's threshold implant. Its checks and figures are in the document Drawn compensator pair.

## Limitations

- At two of the four crossing corners of the specification's ranges, none of them locked, rows are missed (document Crossing runs, make crossings on b1d7f6e, outside CI): at ff, 1.89 V, 100 °C with high passives the swing is 1.085 V, under the own 1.1 V row, and the macro draws 29.3 mA; at ss, 1.71 V, -20 °C with low passives the outputs' duty falls to 36.9 to 40.5%. The swing at ss_hot, 1.068 V, is also under the own row. They stand in the pending list.
- After the loop has settled, the swing at taps 0 and 14 drifts by 2 to 4% over the next 50 ns while the detector at tap 7 reads a constant swing (core runs at three corners, outside CI). The supply-step shift rose to 0.10 to 0.22% (vdd_step, sign-off run of f4d79a0) from 0.015 to 0.064% at d691cdc, whose array had no loop. The drift is a likely part of the rise, but the two have not been separated.
- The receiver rail carries 6.65 mA at tt, over the 6 mA planned for the clock path (section Supply current). A smaller flip-flop clock buffer in the receivers saved about 0.45 mA but left the ph0 gate latch a cycle late at ss_cold on the clock path bench, so it was not kept.
- At ss, 1.71 V, -20 °C with low passives, a crossing of the ranges, a rising shut reaches the next phase's flip-flop a cycle late, so seven of the nine disables of the disable_window bench end with one more ph270 pulse after the others' last (4 and 3 order faults, shortest pulse 73.5 ps; signoff sim, outside CI's locked corners). Every start there is in phase order. This row stands in the pending list (document Design failures, section Enables and hand-offs too slow at slow transistors).
- The shorts close 1.5 to 2.5 ns after en falls and open up to 3.3 ns after it rises, later than planned (document Design failures, section Quench later than planned). After 2 ns off the shorts therefore open on up to 20.8 mV (tt), 18.2 mV (ss_cold) and 15.4 mV (ff_hot) of the old forward wave, in the sign-off run of f4d79a0 (reenable_core residual_mv). Every re-enable in that run started forward.
- In the sign-off run of f4d79a0 signoff noted that the reenable_core bench's operating point converged only through ngspice's transient fallback, so a node of the core with the amplitude loop may have started unsettled. Its direction rows were met at every corner. The other whole-macro benches reached their operating points directly.
