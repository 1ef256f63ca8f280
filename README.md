# mallow-rotor

mallow-rotor is a 3 GHz rotary traveling-wave oscillator clock macro for the SKY130 process. It gives an application processor's core clock four rail-to-rail phases at 0, 90, 180 and 270 degrees, and it shares its supply and substrate with switching logic. The resonator is a differential line ring closed through a Möbius crossing. Twenty-eight cross-coupled inverter pairs on a regulated 1.45 V rail replace the line's loss. While the macro is disabled, the ring is held quenched at its metastable point, and at enable a directional kick launches the wave in the commanded direction. Four self-biased receivers on a regulated 1.60 V rail turn the line voltages into clocks, and glitch-free clock gates release them once a small synthesised sequencer has counted the ring's first cycles.

```
 vdd, vref, iref
   │
   ├──> compensator regulator ──> railc 1.45 V ──> compensator array, 28 pairs <── quench (4 branches)
   │            │ good_c                                  ║
   │            ▼                                         ║
   │     quench control ── en_late ── kick (sinks on b10, then a3) ═╬═ ring, 28 RLC sections
   │            ▲ good_r                                  ║  taps 0 and 14
   ├──> receiver regulator ─────> railr 1.60 V ──> receivers x4 ──> clock gates x4 ──> drivers ──> ph0 ph90 ph180 ph270
   │                                                  │  r0 ──> synchroniser ─┘ open
   └──────────────────────────────────────────> prescaler /8 ──> sequencer ──> ready
```

## Results

Every figure below is from the schematic, from before the compensator pair was drawn and written as its drawn fingers, from the `signoff run signoff/rotor.toml` that `.ci/run` made on a clean clone of commit 35f42db. A second run on a clean clone of 6f7452a, which also makes the reenable bench's latency figure fail instead of reading 0 when no output edge follows a disable, gave the same figures except that latency at ss_cold, where it now gives no value. The commits after 6f7452a change comments and documents only. A dash means that the run gave no value. The rows that are not met, and why, are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Line swing, each line at each tap (startup) | at least 1.0 V | 1.350 V | 1.287 V (run void) | 1.345 V |
| Enable to 90% swing (startup) | at most 15 ns | 4.92 ns | 7.11 ns (run void) | 4.35 ns |
| Lag of ph90 behind ph0 (startup) | 45 to 135 deg | 87.7 deg | - | 88.3 deg |
| Order faults (startup) | 0 | 0 | - | 0 |
| Output swing over VDD (startup) | at least 0.9 | 1.037 | 0.000003 (run void) | 1.025 |
| Frequency (startup) | 2.7 to 3.3 GHz at tt | 3.048 GHz | | |
| VDD current (startup) | at most 30 mA at tt (stretch 15 mA) | 18.0 mA | | |
| Frequency shift after VDD steps up (vdd_step) | at most 1.5% (stretch 0.5%) | 0.017% | 0.047% | 0.069% |
| Frequency shift after VDD steps down (vdd_step_down, own row) | at most 1.5% (stretch 0.5%) | 0.046% | 0.095% | 0.008% |
| Period deviation, 50 mV 50 MHz ripple (ripple) | at most 3.5 ps, tt and ss_cold | 0.80 ps | - | |
| Regulator phase margin, worst case (reg_loop) | at least 45 deg | 75.9 deg | 56.6 deg | 79.8 deg |
| Rail settling after power-up (powerup) | at most 2 us | 0.49 us | 0.55 us (run void) | 0.59 us |
| Toggles during power-up (powerup) | 0 | 8 | 8 (run void) | 8 |
| Direction at the first enable (powerup) | 45 to 135 deg | 87.9 deg | - | 88.3 deg |
| Toggles while disabled (reenable) | 0 | 0 | 0 (run void) | 0 |
| Direction after each re-enable (reenable) | 45 to 135 deg | 87.8 deg | - | 88.3 deg |
| Shortest output pulse (reenable, own row) | at least 100 ps | 150.8 ps | - | 149.9 ps |
| Measured gm over the loss-compensation figure (comp_gm) | at least 1.0 | 3.82 | 2.41 | 4.53 |
| Duty cycle, ten mismatch samples at tt (duty) | 45 to 55% | 46.7 to 55.3% | | |
| Direction under mismatch (duty) | 45 to 135 deg | 84.7 to 99.2 deg | | |
| Model against transistors, sequencer bench and flow | | not built | | |

At ss_cold the outputs rise once after release and then stay high, so every run there that measures the outputs fails as a whole, and its other figures, given in the table as run void, do not count. The lines still swing 1.29 V there and reach 90% of it within 7.1 ns. The cause is the open-loop duty distortion of the receiver, gate and driver path, and the set-reset output stage that removes it is not built yet.

The clock gates open in the order ph0, ph90, ph180, ph270 within one cycle of each other once the sequencer raises open, and shut in the same order when en falls. The disable latency, from en falling to the last output edge, is 2.55 ns at tt and 2.46 ns at ff_hot (reenable latency_ns, over the 20 ns disable), and the reenable bench counts toggles from 3.5 ns after each fall of en. After a disable shorter than the latency the ring is not quenched, and the outputs come back when the sequencer has counted again.

The line alone has a Q of 7.47 at 3 GHz at tt (comp_gm, from the series impedance of the passive ring: R_total 16.8 Ohm and L_total 6.65 nH for both lines over the 12 mm lap). The array adds 0.98 pF of differential capacitance to the line's 2.81 pF, and the loss-compensation figure R_total C_total / L_total is 9.56 mS against a measured 36.5 mS of array gm (comp_gm, tt). The compensator rail stays within 1.445 to 1.449 V through the enable at tt (startup).

### CPU time

Each bench is one ngspice process on one thread, with KLU as its solver. The times are the wall times of each run in that sign-off run, with up to eight runs at once on eight cores, so they are upper bounds on CPU time. A run alone takes about half as long (startup at tt took 7.3 min alone and 13.5 min among eight, both before KLU).

| Bench | Simulated | Step limit | tt | Every run |
|---|---|---|---|---|
| startup | 45 ns | 4 ps | 7.5 min | 6.9 to 7.7 min |
| vdd_step | 83 ns | 4 ps | 13.3 min | 12.5 to 13.4 min |
| vdd_step_down | 83 ns | 4 ps | 10.3 min | 10.0 to 10.7 min (three at once) |
| ripple | 67 ns | 4 ps | 11.2 min | 9.6 to 11.2 min |
| powerup | 2.23 us | 100 ps | 11.1 min | 10.3 to 11.4 min |
| reenable | 117 ns | 8 ps | 11.9 min | 8.9 to 12.0 min |
| duty, each of ten samples | 35 ns | 4 ps | | 4.6 to 6.6 min |
| reg_loop, comp_gm | ac | | under 15 s | under 15 s |

The whole sign-off run is 33 runs and about 230 CPU-minutes, and `.ci/run` took 36 minutes on eight cores. vdd_step_down runs last, once the other runs are done, with three runs at once. On a machine with two cores the same run would take roughly 70 to 115 minutes, close to the 120-minute limit of CI.

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, yosys with read_slang, Python 3.11 with its venv module, and `signoff`, the sign-off command. `signoff run` judges every row of the specification, and only its last line `SIGNOFF PASS` is a sign-off.

On a fresh machine:

```
make startup     # the start-up bench at tt
make test        # the tests of the measurement scripts
```

Both targets first create `build/venv` and install the measurements' Python packages (numpy, scipy and pytest, at pinned versions) into it, and `make startup` also synthesises the sequencer. `make startup` prints the figures and rows of the start-up bench at tt and leaves its waveforms under `build/signoff/rotor.sim.startup`.

`make layout` draws the compensator pair into build/layout/comp_pair.gds with Magic. Its floorplan, checks and figures are in the document Drawn compensator pair, under doc/.

`.ci/run` installs what it needs, builds the sequencer netlist and the pair's layout, runs the tests and then `signoff run` on every configuration in `signoff/`. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`.

`make crossings` runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI, and writes its table to `build/crossings/table.md`. The corners and the figures of the last run are in the document Crossing runs.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE |
| rtl/ | The sequencer in SystemVerilog, its yosys script and the netlister that writes it as kit cells |
| bench/ | ngspice benches, one for each bench that the specification's rows name |
| meas/ | Python measurements that read the benches' waveforms, with their tests in tests/ |
| layout/ | The Magic script that draws the compensator pair, and the script that plots it |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The crossing corners, which CI does not run |
| doc/ | Design review, failure notes, crossing runs, the drawn compensator pair |

## Blocks

| Block | File | Supply | Notes |
|---|---|---|---|
| Ring | ring.spice, ring_section.spice, ring_crossing.spice | | 28 pi sections of met5 over met1, corners 0, 7, 14, 21, crossing 27 |
| Compensator array | comp_array.spice, comp_pair.spice | railc | Low-threshold pairs, W_N 6 um, W_P 16.2 um, with an A-to-B quench switch each |
| Quench control | quench_ctrl.spice | vdd | Gates en with both rails good, holds the late enable until the clock gates report shut (with an RC timeout for a stopped ring), drives four balanced branches |
| Kick | kick.spice | vdd | Two 4 um NMOS sinks, b at section 10 first and a at section 3 later |
| Regulators | regulator.spice, error_amp.spice, bias_gen.spice | vdd | PMOS pass, two-stage Miller amplifier, poly divider, MOS decap, rail-good comparator |
| Receivers | receiver.spice | railr | Bazes amplifier with MIM-coupled inputs (99 fF, 41 kOhm to its own bias), then two inverters |
| Clock gates | clock_gate.spice, gate_flop.spice, gate_sync.spice | railr | Latch and AND per phase. open is retimed by a two-stage synchroniser on ph0 and handed from phase to phase through flip-flops, and each phase's enable is held back three, two, one and no further cycles, so the gates open and shut in phase order within one cycle |
| Output drivers | out_driver.spice | vdd | Only the final stage on vdd |
| Prescaler | prescaler.spice | vdd | Divide by eight, true single-phase flip-flops |
| Sequencer | rtl/sequencer.sv | vdd | Kit cells, simulated as transistors |
| Top level | rotor.spice | | Ports vdd vss en vref iref ph0 ph90 ph180 ph270 ready |
