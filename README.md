# mallow-rotor

mallow-rotor is a 3 GHz rotary traveling-wave oscillator clock macro for the SKY130 process. It gives an application processor's core clock four rail-to-rail phases at 0, 90, 180 and 270 degrees, and it shares its supply and substrate with switching logic. The resonator is a differential line ring closed through a Möbius crossing. Twenty-eight cross-coupled inverter pairs on a regulated 1.45 V rail replace the line's loss, and an amplitude loop sets their current through a footer under each pair so that each line swings about 1.15 V peak to peak. While the macro is disabled, the ring is held quenched at its metastable point, and at enable a directional kick launches the wave in the commanded direction. Four self-biased receivers on a regulated 1.60 V rail turn the line voltages into clocks, and glitch-free clock gates release them once a small synthesised sequencer has counted the ring's first cycles.

```
 vdd, vref, iref
   │
   ├──> compensator regulator ──> railc 1.45 V ──> compensator array, 28 pairs <── quench (4 branches)
   │            │ good_c                   footers (fb) ▲ ║
   │            │      amplitude loop, target from vref ┘ ╟──> swing detector at tap 7
   │            ▼                                         ║
   │     quench control ── en_late ── kick (sinks on b10, then a3) ═╬═ ring, 28 RLC sections
   │            ▲ good_r                                  ║  taps 0 and 14
   ├──> receiver regulator ─────> railr 1.60 V ──> receivers x4 ──> clock gates x4 ──> drivers ──> ph0 ph90 ph180 ph270
   │                                                  │  r180 ──> prescaler    └── synchroniser on r180 <── open
   └──────────────────────────────────────────> prescaler /8 ──> sequencer ──> ready
```

## Results

Every figure below is from the `signoff run signoff/rotor.toml` that `.ci/run` made on a clean clone of commit 50d7b66 with `../shared` beside it and an empty HOME (LOCK PASS, SIGNOFF OPEN, exit 0, 89.6 minutes, 303 tests passed, all planted faults caught). The run is open, not signed off: every row it misses is on the pending list, and every such miss is at ss_hot, the corner that joined the locked limits last. Every whole-macro bench, comp_gm, reg_loop and the model bench simulate the compensator pair's extracted layout (capacitance only) in all 28 sections; every other block is its schematic with estimated wire loads. The same `.ci/run` gave SIGNOFF PASS for the drawn pair alone (signoff/comp_pair.toml: DRC in Magic and KLayout, LVS in Netgen, its pair_margin row and its planted layout fault) and SIGNOFF OPEN for signoff/crossing_order.toml, which holds the phase order of the startup and disable_window benches at ss_cold_low_rc (ss, 1.71 V, -20 C, low resistors and capacitors, where the ring runs at 3.26 GHz): no order fault at the start, and 4 and 3 order faults over the disables, which stand in the pending list. The nominal rail settling row has no figure in the run's table, because its ss_hot run gives none, and the figures below are from the same runs' logs.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Line swing, each line at each tap (startup) | at least 1.0 V (own row 1.1 V) | 1.148 V | 1.110 V | 1.068 V | 1.153 V |
| Enable to 90% swing (startup) | at most 15 ns | 5.43 ns | 6.50 ns | 12.66 ns | 11.57 ns |
| Lag of ph90 behind ph0 (startup) | 45 to 135 deg | 88.8 deg | 87.9 deg | 89.0 deg | 89.2 deg |
| Order faults (startup) | 0 | 0 | 0 | 0 | 0 |
| Output swing over VDD (startup) | at least 0.9 | 1.051 | 1.038 | 0.995 | 1.037 |
| Duty of each phase, lowest, no mismatch (startup, own row) | at least 45% | 49.8 % | 46.6 % | 39.3 % | 50.8 % |
| Duty of each phase, highest, no mismatch (startup, own row) | at most 55% | 50.0 % | 46.8 % | 39.6 % | 51.2 % |
| Frequency (startup) | 2.7 to 3.3 GHz at tt | 3.037 GHz | - | - | - |
| VDD current, 35 to 40 ns after ready (startup) | at most 30 mA at tt (stretch 15 mA), own row 24 mA at every corner | 21.10 mA | 19.65 mA | 23.49 mA | 22.99 mA |
| Receiver rail under its running load (startup, own rows) | 1.584 to 1.616 V | 1.593 V | 1.593 V | 1.589 V | 1.588 V |
| Receiver rail droop as the outputs start (startup, own row) | at most 2% | 0.45 % | 0.34 % | 0.67 % | 0.74 % |
| Frequency shift after VDD steps up (vdd_step) | at most 1.5% (stretch 0.5%) | 0.156 % | 0.100 % | 0.306 % | 0.230 % |
| Frequency shift after VDD steps down (vdd_step_down, own row) | at most 1.5% (stretch 0.5%) | 0.114 % | 0.380 % | 0.124 % | 0.024 % |
| Period deviation, 50 mV 50 MHz ripple (ripple) | at most 3.5 ps, tt and both slow corners | 1.28 ps | 3.20 ps | 1.39 ps | - |
| Regulator phase margin, worst case (reg_loop) | at least 45 deg | 71.7 deg | 81.5 deg | 86.8 deg | 77.0 deg |
| Rail settling after power-up (powerup) | at most 2 us | 0.41 us | 0.47 us | 0.48 us | 0.50 us |
| Rail settling against 1.45 V and 1.60 V (powerup, own row) | at most 2 us | 0.38 us | 0.43 us | no value | 0.71 us |
| Toggles during power-up, 100 ns ramp (powerup) | 0 | 0 | 0 | 0 | 0 |
| Toggles during power-up, 10 ns ramp (powerup_fast, own row) | 0 | 0 | 0 | 0 | 0 |
| Direction at the first enable (powerup) | 45 to 135 deg | 89.4 deg | 87.6 deg | 88.7 deg | 89.2 deg |
| Toggles before ready, en tied high (powerup_enable_tied, own row) | 0 | 0 | 0 | 0 | 0 |
| Direction, en tied high (powerup_enable_tied, own row) | 45 to 135 deg | 89.2 deg | 86.9 deg | 88.5 deg | 89.3 deg |
| Order faults, en tied high (powerup_enable_tied, own row) | 0 | 0 | 0 | 0 | 0 |
| Toggles while disabled (reenable) | 0 | 0 | 0 | 0 | 0 |
| Direction after each re-enable (reenable) | 45 to 135 deg | 88.9 deg | 87.9 deg | 89.1 deg | 89.3 deg |
| Order faults over the whole run, disables included (reenable, own row) | 0 | 0 | 0 | 0 | 0 |
| Shortest output pulse (reenable, own row) | at least 100 ps | 160.0 ps | 143.9 ps | 133.3 ps | 161.9 ps |
| Order faults, nine starts each disabled around its first output edge (disable_window, own row) | 0 | 0 | 0 | 0 | 0 |
| Shortest output pulse, the same nine starts (disable_window, own row; 10 ps step limit, see below) | at least 100 ps | 160.0 ps | 143.7 ps | 133.2 ps | 162.0 ps |
| Toggles while disabled, the same nine starts (disable_window, own row) | 0 | 0 | 0 | 0 | 0 |
| Direction after 2 ns off at eight instants, lowest (reenable_core, own row) | at least 45 deg | 89.7 deg | 89.7 deg | 89.2 deg | 89.2 deg |
| Direction after 2 ns off at eight instants, highest (reenable_core, own row) | at most 135 deg | 89.8 deg | 89.8 deg | 89.5 deg | 89.3 deg |
| Settling after a 5% step of the loop's target (loop_step, own row) | at most 30 ns | 24.3 ns | 21.7 ns | 28.0 ns | 26.8 ns |
| Measured gm over the loss-compensation figure (comp_gm) | at least 1.0 | 3.85 | 2.68 | 2.03 | 3.96 |
| Model frequency against the transistors (model) | at most 2% | 0.40 % | 0.70 % | 0.84 % | 0.85 % |
| Core frequency in the model bench (model, own row) | 2.7 to 3.3 GHz | 3.037 GHz | 2.997 GHz | 2.885 GHz | 3.026 GHz |
| Duty cycle lowest phase, ten mismatch samples at tt (duty) | 45 to 55% | 46.8 to 49.4 % | | | |
| Duty cycle highest phase, ten samples (duty) | 45 to 55% | 49.2 to 52.3 % | | | |
| Direction under mismatch (duty) | 45 to 135 deg | 82.0 to 94.5 deg | | | |
| Sequencer testbench failures, RTL and gates (sequencer) | 0 | 0 | | | |
| Unknown outputs in the reset test (sequencer) | 0 | 0 | | | |
| Verilator lint errors of the model (sequencer, own row) | 0 | 0 | | | |
| Setup slack, slow view, 5% derate (sequencer_flow) | at least 0 ns | 0.157 ns | | | |
| Hold slack, fast view, 5% derate (sequencer_flow) | at least 0 ns | 0.202 ns | | | |
| Routing and design-rule violations (sequencer_flow) | 0 | 0 | | | |

The amplitude loop holds the lines at 1.111 to 1.153 V at tt, ss_cold and ff_hot, where the array's devices alone gave 1.24 to 1.30 V, and at 1.067 V at ss_hot, where the footers run near full conduction, and the outputs toggle rail to rail at every corner. At ss_hot, as at the other corners, the outputs open and shut in phase order in every whole-macro bench, with the order counted from en rising and ph0 due first, and the duty there is 39.3 to 39.6%. Each output is set by a rising edge of its own receiver and reset by a rising edge of the complementary one, each through a window a quarter period long, so the output's duty holds 46.6 to 51.3% over tt, ss_cold and ff_hot and 46.8 to 52.2% over ten mismatch samples at tt. The planted standard-threshold pair (comp_pair_standard_vt, a patch of the pair's layout script and schematic) is caught by the gm margin row.

The gates open in the order ph0, ph90, ph180, ph270 within one cycle of each other once the sequencer raises open, and shut in the same order when en falls. Each phase's flip-flops are clocked by the preceding phase's receiver, every hand-off from one phase to the next lands a cycle and a quarter after its launch, and each gate's latch takes its enable from its own phase's last flip-flop, which settles while the latch still holds. Once the synchroniser has passed open, the opening runs to its end whatever en does, so a disable that lands as the gates open lets all four open and then shut in order with whole pulses, and the late enable, once fallen, stays low until en rises again. The disable_window bench disables nine starts at instants 0.19 ns apart over 1.52 ns around each start's first output edge, in two runs a corner, and counts order faults, the shortest pulse and toggles over the whole record. The disable latency, from en falling to the last output edge, is 3.49 ns at tt, 3.71 ns at ss_cold, 3.94 ns at ss_hot and 3.26 ns at ff_hot (reenable latency_ns, over the 20 ns disable, for the one instant of en that bench uses), and up to 4.11 ns for the disable_window instants, from 1.11 ns before to 0.43 ns after a start's first ph0 edge (read from that bench's waveforms in the sign-off run of 50d7b66); a disable that lands earlier, once the synchroniser has taken open, lets the whole opening run and ends later, by as much as en fell earlier, so that figure is no bound on every disable, and the reenable bench counts toggles from 4.5 ns after each fall of en and order faults over its whole record, the 2 ns disable, shorter than the latency, included. After a disable shorter than the latency the ring is not quenched, and the outputs come back when the sequencer has counted again. With en tied high through a 100 ns VDD ramp, vref ramped with VDD over the same 100 ns and iref a constant 10 uA, the first ph0 edge comes 434 to 462 ns after the ramp starts (powerup_enable_tied); with iref ramped too it came at 519 ns (tt) and 544 ns (ss_cold). A slower ramp needs en low until VDD is in range and vref is at 1.20 V, because the rails read good before VDD can keep the ring oscillating, and a kick fired then leaves the ring stopped.

The line alone has a Q of 7.47 at 3 GHz at tt (comp_gm, from the series impedance of the passive ring: R_total 15.4 Ohm and L_total 6.10 nH for both lines over the 11 mm lap). With the footers at the preset, the extracted array adds 1.57 pF of differential capacitance to the line's 2.57 pF, and the loss-compensation figure R_total C_total / L_total is 10.46 mS against a measured 40.2 mS of array gm (comp_gm, tt). The VDD current is 21.10 mA at tt (19.65 mA at ss_cold, 23.49 mA at ss_hot, 22.99 mA at ff_hot), and 9.99, 5.12, 9.74 and 14.03 mA with en low (startup idd_disabled_ma). A run with every block of the clock path and the array on its own ammeter (make split on b1d7f6e, tt, outside CI) splits the running current of 21.09 mA into 11.76 mA for the array, 6.71 mA on the receiver rail (receivers 4.88, set-reset stages 0.80, predrivers 1.03, flip-flops under 3 uA), 1.61 mA for the final stages on VDD and 1.01 mA for the rest. The receiver rail is over the 6 mA planned for the clock path, which stands in `signoff/pending`. The model agrees with the transistors within 0.40 to 0.85% at the four corners, with the swing taken from the loop in the transistor run. The planted faults are all caught: the standard-threshold pair by gm_margin, the loop inductance written into each line by model_core_frequency, and the sequencer's count one short by sequencer_bench.

The crossing runs (`make crossings`, with disable_window added, on commit b1d7f6e, outside CI) meet every row judged at ff_hot_low_vdd and ff_cold. At ff_hot_high_rc the own 1.1 V swing row and the own 24 mA current row are missed, where the line's loss is highest and hot. At ss_cold_low_rc every start is in phase order and the duty is 36.9 to 39.4%, and disable_window gives 4 and 3 order faults and a 73.5 ps shortest pulse: seven of its nine shutdowns end with one more ph270 pulse, because a rising shut reaches the next phase's flip-flop a cycle late there. The startup and disable order there are rows of CI in signoff/crossing_order.toml. The misses stand in `signoff/pending`, and the document Crossing runs gives the figures.

### CPU time

Each ngspice run is one process on one thread, with KLU as its solver. The times are the wall times of each run in the sign-off run of e9f5345 (from its run folders, the deck's start to its log's end), with up to eight runs at once on eight cores, so they are upper bounds on each run's CPU time.

| Bench | Simulated | Step limit | tt | Every run |
|---|---|---|---|---|
| startup | 40 ns after ready | 4 ps | 7.9 min | 7.3 to 8.4 min |
| vdd_step | 107 ns | 8 ps | 7.7 min | 6.8 to 7.7 min |
| vdd_step_down | 107 ns | 8 ps | 7.6 min | 7.1 to 7.6 min |
| ripple | 46 ns after ready | 6 ps | 5.8 min | 5.8 to 5.9 min |
| powerup | 0.84 us | 100 ps | 4.1 min | 4.0 to 5.3 min |
| powerup_fast | 600 ns | 100 ps | 2.4 min | 2.1 to 2.8 min |
| powerup_enable_tied | 40 ns after the macro enables itself | 100 ps | 3.1 min | 2.7 to 3.2 min |
| reenable | 8 ns after the third ready | 10 ps | 5.6 min | 5.4 to 6.4 min |
| disable_window, two parts | five starts and four starts | 10 ps (20 ps in this run) | 5.2 min (part 1) | 4.2 to 7.5 min |
| reenable_core | 110 ns | 4 ps | 6.7 min | 5.3 to 6.7 min |
| loop_step | 80 ns | 4 ps | 4.5 min | 3.9 to 4.7 min |
| model | core to 52 ns, then AC runs and Icarus | 4 ps | 6.9 min | 6.3 to 7.1 min |
| duty | 9 ns after ready | 4 ps |  | 3.5 to 4.5 min |
| sequencer, reg_loop, comp_gm | Icarus, ac | | under 1 min | under 1 min |

The whole `.ci/run` of 50d7b66, with its three planted faults, took 89.6 minutes of wall time and 520.8 CPU-minutes (user and system time of the whole run, from `/usr/bin/time`) on eight cores, with the machine to itself, within the 120 minutes at which CI stops but over the 200 CPU-minutes aimed at. Its spec check took 57.6 minutes and the planted faults 16.8 minutes, and signoff/crossing_order.toml's startup run and two disable_window runs 14.5 minutes. The per-bench times in the table above are from the run of e9f5345; in a signoff sim of the present circuit, disable_window's first part at ss_cold_low_rc ran for more than 15 CPU-minutes.

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, yosys with read_slang, Icarus Verilog (iverilog and vvp, version 12 or later), Verilator 5 (the model's lint), OpenROAD and its flow scripts under `$FLOW_HOME`, Python 3.11 with its venv module, and `signoff`, the sign-off command. `signoff run` judges every row of the specification, and only its last line `SIGNOFF PASS` is a sign-off.

On a fresh machine:

```
make startup     # the start-up bench at tt
make test        # the tests of the measurement scripts
```

Both targets first create `build/venv` and install the measurements' Python packages (numpy, scipy and pytest, at pinned versions) into it, and `make startup` also synthesises the sequencer. `make startup` prints the figures and rows of the start-up bench at tt and leaves its waveforms under `build/signoff/rotor.sim.startup`. It exits with an error when a binding row of that bench is missed; the stretch row of the supply current (15 mA) is printed as missed and gates nothing.

`make layout` draws the compensator pair into build/layout/comp_pair.gds with Magic. Its floorplan, checks and figures are in the document Drawn compensator pair, under doc/.

`.ci/run` installs what it needs, builds the sequencer netlist and the pair's layout, runs the tests and then `signoff run` on every configuration in `signoff/`: rotor.toml (the macro against the locked limits), comp_pair.toml (the drawn pair alone) and crossing_order.toml (the phase order of the startup and disable_window benches at ss_cold_low_rc, a crossing of the ranges). The macro's cells, simulator settings and those two benches are in `signoff/parts/macro.toml`, which rotor.toml and crossing_order.toml include. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`.

`make flow` takes the sequencer through the kit's stock OpenROAD flow (sky130hd) into `build/flow`, anew each time, and prints its worst setup and hold slack over the slow and fast cell views and its count of violations. The run takes under two minutes on two threads. The command bench sequencer_flow runs the same script inside `signoff run`. The slow view is ss at 1.60 V and −40 C and the fast view ff at 1.95 V and −40 C, beyond the macro's ss_cold and ff_hot, and every delay carries a 5% derate. The violations are the router's DRC errors, the nets that break the antenna rule, the final report's max slew, capacitance and fanout violations, and the items of the flow's KLayout DRC, whose deck checks the metal and via rules. The flow's LVS fails as installed and is not run.

`make crossings` runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI, and writes its table to `build/crossings/table.md`. The corners and the figures of the last run are in the document Crossing runs.

`make split` runs the startup bench at tt with every block of the clock path and the array on its own ammeter (bench/split_supply.sp through `power/power.toml`), outside CI, and prints the supply current by block.

`make noise` runs the small-signal noise bench at tt through `noise/noise.toml`, outside CI, and prints the phase-noise and jitter estimate that the document Noise estimate describes.

`make plots` installs matplotlib into `build/venv` and draws the datasheet plots `doc/startup.png`, `doc/supply_step.png` and `doc/phases.png` from the run folders of a finished `signoff run signoff/rotor.toml` (`RUNS=` names another run's spec folder). The committed plots are from the sign-off run of d691cdc.

The datasheet, doc/datasheet.md, carries the electrical-characteristics table that `doc/datasheet_tables.py` writes from a sign-off run's `spec/values.csv` and `spec/table.md` and the rows of `signoff/rotor.toml`. `python3 doc/datasheet_tables.py RUN/values.csv --update doc/datasheet.md --run-name NAME` replaces the table between its marker lines, and without `--update` the table is printed. The committed table is from the sign-off run of d691cdc.

## Behavioural model

model/rotor.sv is a timed real-number model of the macro for Icarus Verilog (`iverilog -g2012`). It has the macro's ports, with vdd, vss, vref and iref as real values in volts and amperes, and it instantiates the sequencer's own RTL. The frequency is f = 1/(2·sqrt(L_total·C_total))·sqrt(1 − r_total²·C_total/(π²·l_total)) with C_total = c_line + c_array + c_load. The first factor is the formula of the reference thesis (Rotary Traveling-Wave Resonant Oscillator in CMOS Technology, section 3.1), because the wave passes the Möbius crossing twice a period. The second is the delay that the line's loss leaves on a wave whose loss the array cancels, from the telegrapher's equations with a shunt conductance of −R'C'/L', about 0.9% at the line's Q of 7.5. The line loss needs G_need = r_total·C_total/l_total, and once the shorts open the differential envelope grows from 1 mV as exp(σt), with σ = (g_array − G_need)/(2·C_total), until it reaches swing, where the amplitude loop holds it. With g_array at or below G_need the ring never starts. The receivers toggle once the envelope exceeds 20 mV, a fixed level, each edge t_path after its line crossing. The prescaler, the sequencer, the hand-off of open, the gate latches and the set-reset stages follow the schematic cycle for cycle, as described below. The envelope decays with a 50 ps time constant once the shorts close.

In the clock path every flip-flop takes a rising edge of the preceding phase's receiver output (ph0's flip-flops r270's, ph90's r0's, ph180's r90's and ph270's r180's) and is cleared while en_late is low. Two flip-flops on r180 synchronise open into synced, which is then handed on one phase at a time to b0, b90, b180 and b270. The schematic delays each hand-off by a quarter period, so it misses the next phase's nearest edge and is taken at the one after, a cycle and a quarter after the launching edge. The model lets each hand-off settle 3/8 of a period after its launching edge. Further flip-flops hold back the gate inputs of ph0, ph90 and ph180 by three, two and one cycles, so the four gate inputs rise 17, 18, 19 and 20 quarter periods after synced.

| Register | Clock, rising edge | Data | Use |
|---|---|---|---|
| open_sync[0] | r270 | open, or held open while synced is open and b270 is not | First synchroniser stage |
| synced (open_sync[1]) | r270 | open_sync[0] | Second synchroniser stage |
| b0 | r0 | synced, delayed | Hand-off |
| b90 | r90 | b0, delayed | Hand-off |
| b180 | r180 | b90, delayed | Hand-off |
| b270 | r270 | b180, delayed | Hand-off and gate input of ph270 |
| hold0[2:0] | r0 | b0, in series | Gate input of ph0 (hold0[2]) |
| hold90[1:0] | r90 | b90, in series | Gate input of ph90 (hold90[1]) |
| hold180 | r180 | b180 | Gate input of ph180 |
| idle_n | r270 | b270 | With synced, busy, which holds en_late high until the last gate has shut |

Each phase has a gate latch that is transparent while its receiver output is low and holds while it is high, and the latch output is the gate enable. A gate input moves at the preceding phase's rising edge, a quarter period before its own, while its latch holds, and reaches the enable at its own receiver's falling edge that follows. Each output is set by a rising edge of its own receiver output while its enable is high, and falls high_time later, the duty times the period. The latches and the outputs are cleared while en_late is low. The gates therefore open in the order ph0, ph90, ph180, ph270 within one period, the first pulses 21 to 24 quarter periods after synced rises, and shut in the same order, the last pulses 17 to 20 quarter periods after synced falls. The synchroniser output synced follows open by one to two periods. Once synced has opened, the first stage holds open until b270 has, so every run of open through the chain is at least seven periods long and all four gates open before any shuts. busy is synced or idle_n, so it rises with synced, before any gate input, and falls 24 quarter periods after synced falls. en_late falls with busy once en_int is low and then stays low until en_int rises again. The prescaler counts rising edges of r0, which reach it through an inverter, so ready rises with the 44th rising edge of r0 after en_int rises.

The model reads its parameters from the file named by the plusarg `+params=PATH`. Each line holds one name and one value in SI units, separated by blanks, and `#` starts a comment. Every name below must appear exactly once with a finite positive number. A missing file, a missing, repeated or unknown name, a line with more or fewer than two words, or a value that is not a whole number token (`3.1e-9x`, `abc`) stops the run with `$fatal`, and vvp then exits with status 1.

| Name | Unit | Meaning |
|---|---|---|
| l_total | H | Loop inductance of one lap |
| r_total | Ω | Resistance of one lap, both lines |
| c_line | F | Line capacitance of one lap |
| c_array | F | Compensator array capacitance on the line |
| c_load | F | Other load on the line (receiver inputs, kick) |
| g_array | S | Array conductance at its trip point, with the footers at the preset |
| swing | V | Peak-to-peak swing of each line that the amplitude loop holds, the amplitude of a − b |
| t_quench | s | From en_int rising to the shorts opening |
| t_path | s | From a line crossing at a tap to the receiver's edge |
| duty | % | Output high time over the period, below 100 |
| vdd_good | V | VDD at or above which the rails count as good |
| t_settle | s | Time VDD must hold vdd_good before en is taken |

tests/cases/model/tt.params holds the transistor figures that the model bench fitted at tt, rounded, for the model's own tests.

The model bench (`signoff sim signoff/rotor.toml model --corner tt`) runs model/fit.py, which fits the parameters at the corner of the run and compares the model with the transistors. It first runs the core with its four receivers and the amplitude loop for 52 ns (model/core.sp), with the swing detector on a7 and b7, the preset, the loop amplifier on q1 and the 1 pF estimated load on fb, as in the macro. The loop does most of its settling within 30 to 40 ns of the shorts opening, so the last 3 ns of this run give the transistors' frequency, t_path and duty, and the run gives t_quench from its start. The loop sets the swing, not the pairs, so the model takes swing from this run: half the peak-to-peak of a − b, cycle by cycle over the last 3 ns, averaged over taps 0, 7, 14 and 21. The same run gives the footer gate voltage fb as the shorts open, which is the preset, and its mean over the last 3 ns. AC runs (model/blocks.sp) then give the line's r_total, l_total and c_line at 1 MHz, the receivers' and kick sinks' c_load at 3 GHz, and the extracted pairs' admittance at 3 GHz with their footers at the running fb and their sides held 0 to 1.5 V apart. c_array is the pairs' charge over the swing divided by the swing, because the lines run close to square waves. g_array is the pairs' conductance at their trip point with the footers at the preset, because the envelope grows with the preset's gain until the loop takes over at 90% of its target. The bench also prints g_swing_ms, the pairs' fundamental conductance at a sine of the swing's amplitude, beside g_need_ms. The model then runs in Icarus with model/tb_frequency.sv, and the bench prints both frequencies and err_pct, which the model_frequency row holds to 2%. The own row model_core_frequency holds the core's frequency to 2.7 to 3.3 GHz at every corner, and the planted fault ring_inductance_per_loop, which writes the loop inductance into each line, moves both frequencies and fails it. In a run of that fault at tt (the patch applied to a copy of the tree, `signoff sim` of the model bench) the core ran at 2.182 GHz and the model at 2.154 GHz.

The model bench gave the figures below, one `signoff sim signoff/rotor.toml model` run at each corner on the schematic with the extracted pair, outside the sign-off run. The CPU time is the user time of each whole run, with two runs at once and other work on the shared machine.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core frequency, transistors (core_freq_ghz) | 3.037 GHz | 2.994 GHz | 3.027 GHz |
| Model frequency (model_freq_ghz) | 3.025 GHz | 3.015 GHz | 3.000 GHz |
| Model against the transistors (err_pct) | 0.39 % | 0.69 % | 0.88 % |
| Swing held by the loop (swing_v) | 1.135 V | 1.108 V | 1.153 V |
| Footer gate as the shorts open, and running (fb_start_v, fb_run_v) | 0.732 V, 0.756 V | 0.835 V, 0.819 V | 0.642 V, 0.693 V |
| Array capacitance over the swing (c_array_pf) | 1.80 pF | 1.46 pF | 2.14 pF |
| Array conductance at the preset (g_array_ms) | 38.2 mS | 29.5 mS | 37.6 mS |
| Fundamental conductance at the swing, and the line's need (g_swing_ms, g_need_ms) | 12.6 mS, 11.1 mS | 13.1 mS, 11.0 mS | 12.0 mS, 11.3 mS |
| CPU time of the bench | 11.0 min | 12.9 min | 13.0 min |

At 50 ns the swing still drifts by about 1 mV/ns at ss_cold (down) and ff_hot (up), so the loop has not fully settled there. The model reads its swing from the same 3 ns as the transistors' frequency, so the drift does not enter err_pct.

The sequencer bench (`signoff sim signoff/rotor.toml sequencer --corner tt`) runs model/sequencer_bench.sh, which compiles model/tb_sequencer.sv and model/tb_reset.sv around the model twice, once with rtl/sequencer.sv and once with the synthesised build/synth/sequencer.v on the kit's functional cell models with a 1 ps unit delay. It prints the sums over both as `failures` and `reset_unknowns`. It also lints model/rotor.sv with rtl/sequencer.sv in Verilator (`--lint-only --timing`) and prints the count of its `%Error` lines as `lint_errors`, which the own row model_lint holds to zero. Two warnings are switched off, because Verilator takes a delay known only at run time as zero (ZERODLY) and keeps only the rise delay of the quench release (RISEFALLDLY), so the model runs in Icarus alone. Any other warning stops Verilator with an `%Error` line and counts. A missing or crashing Verilator stops the bench.

| Testbench | Checks |
|---|---|
| tb_sequencer | No output, open or ready while en is low (after a latency of 8 periods, 13 for a disable that lands as the gates open), with VDD below vdd_good, or before the rails have settled. Ready 44 r0 cycles (within one) after en_int rises, again after a 2 ns disable. First and last pulses in the order ph0, ph90, ph180, ph270 within one period, then a rise every period within 5%. Open and ready low within one r0 period of en falling. No high or low time under a third of the period. Disables at every quarter period from synced opening to 27 quarter periods later, each leaving either no gate or all four opened |
| tb_reset | Every macro output and the sequencer's open and ready are 0 or 1, sampled every 100 ps and at each change from 10 ps on, through power-up with en low, a 2 ns reset while running and a disable. `reset_unknowns` counts the samples (one output at one instant) that read x or z |

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE |
| rtl/ | The sequencer in SystemVerilog, its yosys script and the netlister that writes it as kit cells |
| flow/ | The sequencer's OpenROAD flow script, its configuration and constraints |
| bench/ | ngspice benches, one for each bench that the specification's rows name |
| meas/ | Python measurements that read the benches' waveforms, with their tests in tests/ |
| model/ | The behavioural model in SystemVerilog, its testbenches and the sequencer bench's script |
| layout/ | The Magic script that draws the compensator pair, and the script that plots it |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The crossing corners, which CI does not run |
| noise/ | The configuration of the noise estimate, which CI does not run |
| power/ | The configuration of the split-supply run, which CI does not run |
| doc/ | Datasheet and its table generator, design review, failure notes, crossing runs, the drawn compensator pair, the noise estimate, the datasheet plots and their script |

## Blocks

| Block | File | Supply | Notes |
|---|---|---|---|
| Ring | ring.spice, ring_section.spice, ring_crossing.spice | | 28 pi sections of met5 over met1 on an 11 mm lap, corners 0, 7, 14, 21, crossing 27 |
| Compensator array | comp_array.spice, comp_pair.spice | railc | Low-threshold pairs, W_N 9.6 um and W_P 25.92 um as four fingers each, a 24 um footer under each pair's NMOS sources with its gate on fb, and an A-to-B quench switch each; the pair is drawn (layout/comp_pair.tcl) |
| Amplitude loop | swing_detector.spice, loop_amp.spice, loop_preset.spice | vdd | The detector couples both lines at tap 7 through 30 fF onto a bias from railc and follows their minimum with PMOS followers, beside the same followers on two taps of vref (target and 90%). The integrator is an NMOS pair at 200 uA into the footer gates. The preset is a footer-finger replica at 70 uA behind a unity-gain buffer, which holds fb while the shorts are closed and until the swing first reaches 90% of target or 10 ns have passed |
| Quench control | quench_ctrl.spice | vdd | Gates en with both rails good, holds the late enable until the clock gates report shut (with an RC timeout for a stopped ring) and never raises it again while en is low, drives four balanced branches |
| Kick | kick.spice | vdd | Two 4 um NMOS sinks, b at section 10 first and a at section 3 later |
| Regulators | regulator.spice, error_amp.spice, bias_gen.spice | vdd | PMOS pass, two-stage Miller amplifier, poly divider, MOS decap, rail-good comparator |
| Receivers | receiver.spice | railr | Bazes amplifier at 0.18 mA with MIM-coupled inputs (53 fF, 41 kOhm to its own bias), an AC-coupled first inverter, then r, its inverse rb, and ck, a two-stage buffered copy of r for the flip-flops |
| Clock path | clock_path.spice, gate_flop.spice, gate_enable.spice, clock_gate.spice | railr | open is synchronised on ph180 and handed to the flip-flops of ph0, ph90, ph180 and ph270, each phase's clocked by the preceding phase's rising edge, a cycle and a quarter a hand-off; ph0, ph90 and ph180 are held back three, two and one further cycles, and each phase's gate latch, open while its receiver is low, gives the enable, so the gates open and shut in phase order within one cycle. Once synced has opened, the entry holds open until b270 has, and busy, the nand of synced and a flip-flop a cycle behind b270, holds the late enable until the last gate has shut. The late enable's low level sets every flip-flop whatever its d and clock do. Each set-reset stage (clock_gate) is set by the own receiver's rising edge and reset through a nand by the complementary one's, each for a quarter period |
| Output drivers | out_driver.spice | railr, vdd | Two-stage predriver on railr and a final stage on vdd (16 and 5.5 um) for 50 fF and a clkbuf_16 input, with a PMOS header and a pull-down held by the inverted rail-good signal while the receiver rail is down |
| Prescaler | prescaler.spice | vdd | Divide by eight, true single-phase flip-flops |
| Sequencer | rtl/sequencer.sv | vdd | Kit cells, simulated as transistors |
| Top level | rotor.spice | | Ports vdd vss en vref iref ph0 ph90 ph180 ph270 ready |
