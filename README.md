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

RESULTS_TABLE

## Getting started

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, yosys with read_slang, Python 3.11 with numpy and scipy, and `signoff`, the sign-off command. `signoff run` judges every row of the specification; only its last line `SIGNOFF PASS` is a sign-off.

On a fresh machine, after `python3 -m venv build/venv && build/venv/bin/pip install numpy scipy pytest` and with `build/venv/bin` on the `PATH`:

```
make startup     # the start-up bench at tt
make test        # the tests of the measurement scripts
```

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
| Quench control | quench_ctrl.spice | vdd | Gates en with both rails good, times the quench, drives four balanced branches |
| Kick | kick.spice | vdd | Two 4 um NMOS sinks, b at section 10 first and a at section 3 later |
| Regulators | regulator.spice, error_amp.spice, bias_gen.spice | vdd | PMOS pass, two-stage Miller amplifier, poly divider, MOS decap, rail-good comparator |
| Receivers | receiver.spice | railr | Bazes amplifier with MIM-coupled inputs, then inverters |
| Clock gates | clock_gate.spice, gate_sync.spice | railr | Latch and AND per phase, chained in phase order behind a synchroniser on ph0 |
| Output drivers | out_driver.spice | vdd | Only the final stage on vdd |
| Prescaler | prescaler.spice | vdd | Divide by eight, true single-phase flip-flops |
| Sequencer | rtl/sequencer.sv | vdd | Kit cells, simulated as transistors |
| Top level | rotor.spice | | Ports vdd vss en vref iref ph0 ph90 ph180 ph270 ready |
