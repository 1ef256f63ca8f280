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

Every figure below is from the schematic (no layout exists yet), from one `signoff run signoff/rotor.toml` of the commit before the last (its tree differed from this one only in the pending list and in the names of two informative lines of the ripple bench), run by `.ci/run`. A dash means the run gave no value. The rows that are not met, and why, are in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Line swing, each line at each tap (startup) | at least 1.0 V | 1.349 V | 1.287 V (run void) | 1.346 V |
| Enable to 90% swing (startup) | at most 15 ns | 4.76 ns | 6.94 ns (run void) | 4.18 ns |
| Lag of ph90 behind ph0 (startup) | 45 to 135 deg | 87.4 deg | - | 87.8 deg |
| Order faults (startup) | 0 | 3 | 1 | 3 |
| Output swing over VDD (startup) | at least 0.9 | 1.039 | 0.0005 | 1.026 |
| Frequency (startup) | 2.7 to 3.3 GHz at tt | 3.048 GHz | 2.954 GHz | 3.107 GHz |
| VDD current (startup) | at most 30 mA at tt (stretch 15 mA) | 17.6 mA | 11.5 mA | 21.9 mA |
| Frequency shift after a VDD step (vdd_step) | at most 1.5% (stretch 0.5%) | 0.032% | 0.046% | 0.068% |
| Period deviation, 50 mV 50 MHz ripple (ripple) | at most 3.5 ps, tt and ss_cold | 0.81 ps | - | |
| Regulator phase margin, worst case (reg_loop) | at least 45 deg | 75.9 deg | 56.6 deg | 79.8 deg |
| Rail settling after power-up (powerup) | at most 2 us | 0.49 us | 0.55 us | 0.59 us |
| Toggles during power-up (powerup) | 0 | 8 | 8 | 8 |
| Direction at the first enable (powerup) | 45 to 135 deg | 87.4 deg | 147.1 deg | 87.8 deg |
| Toggles while disabled (reenable) | 0 | 8 | 4 | 6 |
| Direction after each re-enable (reenable) | 45 to 135 deg | 87.4 deg | - | 87.8 deg |
| Shortest output pulse (reenable, own row) | at least 100 ps | 148 ps | - | 145 ps |
| Measured gm over the loss-compensation figure (comp_gm) | at least 1.0 | 3.82 | 2.41 | 4.53 |
| Duty cycle, ten mismatch samples at tt (duty) | 45 to 55% | 51.6 to 58.7% | | |
| Direction under mismatch (duty) | 45 to 135 deg | 80.2 to 96.8 deg | | |
| Model against transistors, sequencer bench and flow | | not built | | |

The line alone has a Q of 7.47 at 3 GHz at tt (comp_gm, from the series impedance of the passive ring: R_total 16.8 Ohm and L_total 6.65 nH for both lines over the 12 mm lap). The array adds 0.98 pF of differential capacitance to the line's 2.81 pF, and the loss-compensation figure R_total C_total / L_total is 9.56 mS against a measured 36.5 mS of array gm (comp_gm, tt). The compensator rail stays within 1.445 to 1.449 V through the enable at tt (startup).

### CPU time

Each bench is one ngspice process on one thread. The times are the wall times of each run in that sign-off run, with up to eight runs at once on eight cores, so they are upper bounds on CPU time.

| Bench | Simulated | Each run |
|---|---|---|
| startup | 45 ns | 5.0 min |
| vdd_step | 143 ns | 16 to 18 min |
| ripple | 67 ns | 14 to 15 min |
| powerup | 2.23 us (100 ps step limit while en is low) | 9 to 10 min |
| reenable | 117 ns | 11 min |
| duty, each of ten samples | 35 ns | 3.0 to 3.8 min |
| reg_loop, comp_gm | ac | under 10 s |

The whole sign-off run is about 190 CPU-minutes in 30 runs and took 26 minutes on eight cores. That is over the 160 CPU-minute budget. vdd_step and ripple are the longest, because each simulates 67 to 143 ns of the whole macro with a 2 to 4 ps step limit, and on a machine with two cores the run would take about 100 minutes.

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, yosys with read_slang, Python 3.11 with its venv module, and `signoff`, the sign-off command. `signoff run` judges every row of the specification, and only its last line `SIGNOFF PASS` is a sign-off.

On a fresh machine:

```
make startup     # the start-up bench at tt
make test        # the tests of the measurement scripts
```

Both targets first create `build/venv` and install the measurements' Python packages (numpy, scipy and pytest, at pinned versions) into it, and `make startup` also synthesises the sequencer. `make startup` prints the figures and rows of the start-up bench at tt and leaves its waveforms under `build/signoff/rotor.sim.startup`.

`.ci/run` installs what it needs, builds the sequencer netlist, runs the tests and then `signoff run` on every configuration in `signoff/`. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE |
| rtl/ | The sequencer in SystemVerilog, its yosys script and the netlister that writes it as kit cells |
| bench/ | ngspice benches, one for each bench that the specification's rows name |
| meas/ | Python measurements that read the benches' waveforms, with their tests in tests/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review, failure notes |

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
