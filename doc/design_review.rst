Design review
=============

The plan was reviewed before design work began, and a second set of cases was read from the plan and the specification later. Each finding below was worked through with the first-cut schematic. The status column gives what the named run showed in the sign-off run recorded in the README, at the corners that the row covers, unless another run is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - With the array cut off while disabled, the regulator's only load was its divider, its output pole fell near 20 kHz and the rail took about 50 us to come back after power-up.
     - high
     - The array stays powered and quenched at its metastable point while disabled, so it always loads the rail. The amplifier starts with the pass gate at VDD.
     - reg_loop pm_deg with the real quenched array (case pm_comp_array_deg) and stand-in loads: met, worst 56.6 deg at ss_cold. powerup settle_us: met, 0.49 to 0.59 us.
   * - L2
     - Enable stepped the rail load by over 12 mA in under 1 ns and had to charge both lines, so the rail would droop by about 1.9 V.
     - high
     - Quenching keeps the lines at their common mode. The first cut still found steps of -6.6 to +8.1 mA between quenched and running current across corners, which drooped the rail by 170 mV at ss_cold, so the amplifier's Miller network gained a zero and the rail 10 nF of MOS decoupling, raising the crossover from 0.6 MHz to 2 to 8 MHz.
     - startup railc_min_v after enable: 1.445 V at tt, 1.432 V at ss_cold, 1.448 V at ff_hot, within the 5% budget.
   * - L3
     - A PMOS source and an NMOS sink kicked a line resting at 0 V, the sink sat in triode and the direction ratio fell to 1.5.
     - high
     - Two identical NMOS sinks, one on each line, both working from the quenched common mode.
     - startup lag90_deg: met at tt and ff_hot, no value at ss_cold (outputs stick high there, pending). duty lag90_deg: met, 80 to 97 deg.
   * - L4
     - The output latches had no defined state at power-up, so one toggle appeared.
     - high
     - The gate latches and the synchroniser are cleared while the late enable is low, which it is from power-up.
     - powerup toggles: open, 8 at every corner, from the drivers during the VDD ramp (pending). reenable toggles: open (pending).
   * - L5
     - After a 2 ns disable, 44 mV of the old wave was left to fight the kick.
     - medium
     - The A-to-B quench switches damp the wave within a fraction of a nanosecond.
     - reenable lag90_deg after a 2 ns disable: met at tt and ff_hot, no value at ss_cold. reenable_core, the core alone with busy low, 2 ns off at eight disable instants an eighth of a period apart (signoff sim at each corner, schematic, outside the sign-off run): met, 89.4 to 89.6 deg after every re-enable at tt, ss_cold and ff_hot. The shorts close 1.5 to 2.5 ns after en falls, not within a fraction of a nanosecond, and open on 16 mV (tt), 60 mV (ss_cold) and 1 mV (ff_hot) of the old forward wave (Design failures, Quench later than planned).
   * - O1
     - Firing the sink on A at section 3 first made the wave reach tap 14 through the crossing, so lag90 read 270 degrees.
     - high
     - The sink on B at section 10 fires first and the sink on A at section 3 a quarter-lap travel time later.
     - startup lag90_deg: 87.4 deg at tt.
   * - O2
     - With standard devices V_TN + abs(V_TP) is above the 1.45 V rail at ss_cold, so the pair has almost no gm at the metastable point.
     - high
     - Low-threshold pairs sized from a gm sweep at the metastable point.
     - comp_gm margin: met, 2.41 at ss_cold to 4.53 at ff_hot.
   * - O3
     - Sizing near threshold put about 200 fF on each line a section and pulled the frequency to 1.7 GHz.
     - high
     - gm per line capacitance of about 37 uS/fF at tt, lap set from the measured device capacitance (12 mm).
     - startup freq_ghz: 3.048 GHz at tt. The run with the extracted array is not built yet (pending).
   * - O4
     - The lines rest below the NMOS input range of the Bazes amplifier.
     - high
     - Inputs coupled through MIM capacitors and biased at the amplifier's own level through poly.
     - duty: duty_high open, up to 58.7% (pending). startup out_swing_frac: met at tt and ff_hot, open at ss_cold.
   * - O5
     - Receivers, gates and buffers on raw VDD moved the period by about 12 ps for 50 mV of ripple.
     - high
     - Receivers and gates on their own regulated rail, only the final driver on VDD.
     - ripple pdev_pp_ps: 0.81 ps at tt, no value at ss_cold (pending).
   * - B2
     - A pass device sized for 12 mA at ss_cold dropped 0.54 V at ff_hot with VDD at 1.71 V.
     - medium
     - Pass device of 1000 um sized for 35 mA at ff_hot and 1.71 V.
     - vdd_step railc_min_v: 1.433 V at ss_cold, the lowest; reg_loop at ff_hot 79.8 deg.
   * - B4
     - The power-up bench at a 2 ps step was about 50 minutes a corner.
     - high
     - A 100 ps step limit while en is low.
     - powerup takes 10 to 12 min of CPU a corner (README). Against a run at a 20 ps step limit at tt, outside CI (31 min of CPU), the 100 ps run reads settle_us 0.294 against 0.275 us, 0 toggles in both and lag90_deg 87.98 against 88.02 deg, so the coarse step reads the settling about 7% late and changes nothing else.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - An enable before the rails settle fires the kick into a ring that cannot sustain a wave, and the direction is left to chance.
     - high
     - Each regulator reports rail-good with hysteresis. The quench control holds the shorts closed, the kick unfired and the sequencer reset until en and both rail-good signals are high.
     - Built. The bench with en tied high from the start of the ramp is not built yet and is listed in signoff/pending.
   * - 2
     - The open signal reached the gate latches unsynchronised, so a latch could resolve late and cut a pulse.
     - high
     - open is retimed by a two-stage synchroniser on ph0 and handed from phase to phase through flip-flops, each landing in the next phase's shut half (see W1 below for the release order).
     - reenable min_pulse_ps, a row of the project's own: 150.8 ps at tt, 149.9 ps at ff_hot, no value at ss_cold (pending).
   * - 3
     - Clearing the gate latches with en low cut the pulse in progress at every disable.
     - high
     - The latches and flip-flops are cleared by the late enable, which falls only once the last gate has shut (see W3 below).
     - reenable min_pulse_ps, with the 2 ns disable placed mid-pulse at tt: 150.8 ps at tt, 149.9 ps at ff_hot, no value at ss_cold (pending).
   * - 4
     - The frequency row can pass on the schematic array while the extracted array runs below 2.7 GHz.
     - high
     - The frequency row is met on the schematic only until the drawn array is back in the ring.
     - Not built yet (layout), listed in signoff/pending.
   * - 5
     - Quench and kick timing ignored the millimetres of wire around the ring.
     - medium
     - The quench net reaches each quarter through its own balanced branch of 1.4 mm of met3 with a local buffer, and the kick step runs on two equal 1 mm routes to local one-shots. Their wire resistance and estimated capacitance are in the netlist that every direction bench uses.
     - startup, reenable and duty lag90_deg. The quarters' own 2.6 mm runs are lumped at their drivers.

Findings on the first whole-macro schematic
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - W1
     - The enable was handed from gate to gate a cycle and a quarter a stage, so ph0 gave three pulses before ph270 gave its first, and at disable the phases stopped 1.4 ns apart.
     - high
     - The hand-off stays, and each phase's own enable is held back three, two, one and no further cycles by flip-flops clocked by that phase (gate_flop). Every receiver carries three flip-flops, its gate and one synchroniser, with dummies.
     - startup order_faults, reenable min_pulse_ps and powerup_enable_tied order_faults at every corner. Figures of the final sign-off run are in the README. Before it, with the set-reset drivers: 0 order faults at tt, ss_cold and ff_hot (startup), and a shortest pulse of 142 ps at ss_cold (reenable).
   * - W2
     - At ss_cold the outputs stick high after release, because the open-loop path distorts the duty until the gate output's low level no longer reaches ground.
     - high
     - Set through the own gated path and reset through an always-open copy of the complementary path (out_driver), with the extra inversion of the set path matched by a slower reset pull-up. Each receiver ends in a two-stage buffer for the clock path's 100 fF, because its single inverter reached only 1.44 V at ss_cold and the flip-flops missed edges, and its first inverter's pull-up was widened from 3.8 to 4.5 um, which brings its duty at ss_cold from 61 to 64% down to 50 to 54%.
     - startup duty_min_pct and duty_max_pct (own rows, 45 to 55% at every corner) and duty over ten samples at tt. Before the final run: 49.5 to 50.8% at ss_cold, 50.5 to 51.5% at tt and 53.4 to 54.3% at ff_hot (startup, 18 um reset pull-up, now 20 um).
   * - W3
     - The late enable was an RC delay of about 2.3 ns that cleared every latch at once and could cut the last pulses or dip during a short disable.
     - high
     - The late enable follows en up and falls only when the last gate has shut (busy, from two flip-flops on ph270 behind the ph270 gate's enable). The RC node, now about 5 ns at tt, only times out a stopped ring.
     - reenable min_pulse_ps and lag90_deg with en low for 2 ns, less than the disable latency, at every corner; at ss_cold before the final run, 142 ps and 87.3 deg. The timeout is 5.6 ns at ss_cold against a 4.0 ns disable latency there.
   * - W4
     - The final drivers on VDD drive their outputs high during the VDD ramp.
     - high
     - PMOS header and output pull-down in each final stage, driven by a hold signal inverted from the receiver rail's good output by an inverter whose low-threshold pull-up follows VDD from about 0.4 V.
     - powerup toggles with the 100 ns ramp and powerup_fast toggles with a 10 ns ramp, at every corner: 0 at tt, ss_cold and ff_hot before the final run.
   * - W5
     - Toggles while disabled were counted from a 2 ns window chosen in the bench, shorter than the shutdown.
     - medium
     - The reenable bench prints the disable latency (latency_ns, from en falling to the last output edge, over disables of at least 10 ns, and no value when no output edge follows the fall) and counts toggles from 4.5 ns after each fall of en.
     - reenable latency_ns and toggles at every corner. With the set-reset drivers the latency at ss_cold is 4.0 ns, so the count starts at 4.5 ns, and 0 toggles remain there.
   * - W6
     - On a fresh machine the README's two commands failed for want of pytest, numpy and scipy.
     - medium
     - The make targets create build/venv with pinned packages and run the measurements and tests from it, and .ci/run uses the same targets.
     - make test on a clean clone with an empty HOME and a bare PATH: 124 passed. make startup on a clean clone of e4dec50 with an empty HOME and a bare PATH: ran as written, the environment, the sequencer and the bench at tt in 4.8 min, every startup row met.
   * - W7
     - Scratch files were committed at the root.
     - low
     - Removed, and such files at the root are ignored.
     - The tree.
   * - W8
     - Each regulator writes out 64 identical decoupling devices.
     - low
     - One instance with m=64 a regulator. One kit device with m=2 gives exactly twice the capacitance of one (AC run at tt, outside CI), so m reaches the device, and a shared mismatch draw does not matter for a decoupling capacitor.
     - The first 12 ns of startup at tt took 111 s of CPU against 126 s with 64 instances, both with KLU and run side by side, with the same rail figures (outside CI). The ten duty samples draw their mismatch differently since.

Findings on the complete macro
------------------------------

The complete macro was read as netlists and waveforms: the sign-off runs at every corner, a reenable run at ss_cold with the gate and hand-off nodes saved, disables of other lengths and startup runs at crossings of the specification's ranges, and a lint of the model. The status column is from the sign-off run of f4d79a0 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - V1
     - The VDD current at tt was 30.85 mA against the 30 mA row, and the receiver rail carried 15.6 mA (receivers 4.7, gates and flip-flops 3.4, set-reset stages 5.5) against 4 mA planned. The array's current was left to its devices, 3.4 times the loss at tt and 4.2 times at ff_hot.
     - high
     - The clock path was rebuilt. Each output is set by its own receiver and reset by the complementary one through quarter-period windows in one set-reset stage, with no pulse generators or always-open gate copies. The flip-flops store shut, so an open gate costs them no switching. The final stages are sized for the ports' load (16 and 5.5 um against 36 and 12 um). The array's current is set by the amplitude loop through a footer under each pair.
     - startup idd_ma: 20.87 mA at tt, met (own row of 24 mA at every corner: 19.41 mA at ss_cold, 22.68 mA at ff_hot). split_supply at tt on 3c81445 (make split, outside CI): array 11.77 mA, receiver rail 6.49 mA, final stages 1.61 mA, the rest 0.99 mA.
   * - V2
     - At ss, 1.71 V, 100 C the lines swung 0.914 V, under the 1.0 V row, with gm margin 1.66.
     - high
     - An amplitude loop holds the swing near 1.15 V through the footers. The pair is 1.6 times its first size (9.6 and 25.92 um) with a 24 um footer, so the lines reach 1.17 V at that corner with the footers fully on, and the lap is 11 mm instead of 12 mm to hold the frequency.
     - startup swing_min_v (own row line_swing_target, 1.1 V): 1.148 V, 1.111 V and 1.154 V at tt, ss_cold and ff_hot, met. make crossings on 7f18fec: 1.068 V at ss, 1.71 V, 100 C, over the 1.0 V row but under the own 1.1 V row, and 1.083 V at ff_hot_high_rc; listed in the pending list with the crossings' other misses.
   * - V3
     - At ss_cold every disable ended with one extra ph270 pulse a cycle after ph180's last, because ph270's gate latch took its enable straight from ph180's flip-flop and latched it 20 ps before its own edge.
     - high
     - Every hand-off from one phase to the next ends at a flip-flop of the receiving phase, a cycle and a quarter after the launch, through the launching flip-flop's delayed output. Each gate's latch takes its input only from its own phase's last flip-flop, clocked by the preceding phase, and is open while its own receiver is low.
     - reenable order_faults over the whole run (own row reenable_order) at every corner, with a 2 ns disable, shorter than the disable latency: 0 at every corner; shortest pulse 136.0 to 161.4 ps.
   * - V4
     - The receiver rail sat at 1.555 V under its load and took about 35 ns to carry the outputs' start.
     - medium
     - The receiver regulator's Miller zero moved up (280 um) with 10 nF of decoupling and a feed-forward capacitor across the divider; its divider sets 1.606 V unloaded. The lighter clock path leaves a smaller step.
     - startup railr_v: 1.589 to 1.594 V; railr_droop_pct: 0.38 to 0.74%; reg_loop: 71.7 to 81.5 deg, all met.
   * - V6
     - The model's supply and bias ports were real-valued nets, which IEEE 1800 does not allow and Verilator's lint rejects.
     - medium
     - Variable ports (input var real). The sequencer bench lints the model with Verilator and fails on a missing or crashing Verilator.
     - sequencer lint_errors (own row model_lint): 0.
   * - V7
     - en falling as the gates opened cut pulses and freed stray ones.
     - high
     - Flip-flop set wins. busy only holds the late enable, rises with synced, and the entry stays open until b270 opens.
     - disable_window rows, met except at ss_hot.
   * - V8
     - At ss, -20 C, low passives the flip-flops' second stages stayed half precharged, so hand-offs lost cycles and ph270 opened late.
     - high
     - Precharge 5 um times strength.
     - startup order faults 0 there (crossing_order) and at the locked corners.
   * - V9
     - At ss_hot and at ss, -20 C, low passives ph90 pulsed before ph0 at every start: latch inputs settled as the latches opened, and the latches were slow.
     - high
     - Flip-flops clocked by the preceding phase; latch pull-up 10 um.
     - phase order of startup, reenable, disable_window (own rows, crossing_order).
   * - P3
     - Counting only the extra pulse at disable would leave the latch's setup at ss_cold, and narrower devices would make it worse.
     - high
     - As V3, with the disable latency and the quiet window read again from the runs.
     - reenable latency_ns: 3.36, 3.53 and 3.14 ns at tt, ss_cold and ff_hot; toggles counted from 4.5 ns after each fall of en: 0.
   * - P4
     - The budgets left about 0.1 pF a cycle for the clock path once the amplifiers' bias and the final stages' gate charge were counted.
     - medium
     - Every stage sized for the load it drives, the flip-flops' clock kept off the receivers' outputs by its own buffer, and the receivers' amplifiers at 0.18 mA.
     - split_supply at tt (make split on 3c81445, outside CI): receivers 4.65 mA for four, the receiver rail 6.49 mA against 6 mA, not reached and listed in the pending list. The array takes 11.77 mA there against the 10 mA budget, and the macro 20.86 mA against 18.5 mA. The 15 mA stretch row is missed after three recorded attempts (document Design failures, section Supply current stretch row).
   * - V5
     - The disabled current followed device strength: 4.2 mA at ss_cold, 11.0 mA at tt and 21.9 mA at ff_hot.
     - low
     - While the shorts are closed the footers carry the preset, a replica of one footer finger at 80 uA behind a buffer, so the quenched array's current no longer follows the devices alone. The shorts are low-threshold switches, because the footer-limited array rests near 0.87 V and standard switches there let the wider pairs hold a 0.5 V oscillation with the shorts closed.
     - startup idd_disabled_ma, printed at every corner: 9.99 mA, 5.12 mA and 14.03 mA at tt, ss_cold and ff_hot. A 2 mA push into the quenched core decays below a microvolt within 10 ns at all three corners (core with the shorts closed, outside CI).
   * - P1
     - With the footer gates held only once the ring had run, at power-up the footers would sit at 0 V, the compensator regulator's only load would be its divider, and at the first enable the preset could not charge the bias net before the kick fired.
     - high
     - The preset drives the footer gates whenever the integrator is not running, from power-up on. The integrator's tails are steered to VDD while it is held, so their sources never switch. A dip of about 40 mV on the detector's reference at release remained in a core run at ff_hot after that change (outside CI) and has not been traced.
     - reg_loop with the quenched array at the preset: 71.7 to 81.5 deg worst case, met. powerup settle_nominal_us (own row regulator_settling_nominal, against 1.45 V and 1.60 V): 0.38, 0.43 and 0.71 us at tt, ss_cold and ff_hot, met. powerup and powerup_enable_tied direction: met at every corner.
   * - P2
     - A loop crossover below the regulators' would settle in about 0.75 us, after every bench's window, so the benches would read the preset.
     - high
     - The integrator is an undegenerated NMOS pair at 200 uA into the footer gates, held until the swing first reaches 90% of target or about 5 ns after the shorts open. vdd_step's first window now ends at the step 47 ns after en. The detector passes only about a third of a footer-gate step back, and a slower residual drift of 2 to 4% over the next 50 ns remains (document Design failures, section Integrator too slow through the detector).
     - loop_step settle_ns for a 5% step of the target (own row loop_settling, 30 ns): 24.0, 22.4 and 26.7 ns at tt, ss_cold and ff_hot, met, with overshoot of 3.1 to 4.2%. startup t90_max_ns: 5.27, 6.34 and 11.24 ns (ff_hot read 16.0 ns with a 70 uA preset and a 10 ns time-out, document Design failures, section Start-up slowed by the preset at ff_hot).
