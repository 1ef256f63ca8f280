# Crossing runs

The three locked corners move process, supply, temperature and the passives together: tt, ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high, cwire 1.18) and ff_hot (ff, 1.89 V, 100 C, resistors and capacitors low, cwire 0.87). The specification's ranges (VDD 1.71 to 1.89 V, -20 to 100 C) also allow the combinations in between, so each block's shortest bench is run once more at the crossing corners below. These runs are not part of CI. vref is 1.2 V and iref 10 uA at every corner, as at the locked corners.

| Corner | Process | VDD | Temperature | Resistors and capacitors | cwire | Crossing |
|---|---|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 100 C | high | 1.18 | slow and hot at low supply |
| ff_hot_low_vdd | ff | 1.71 V | 100 C | low | 0.87 | fast and hot at low supply |
| ss_cold_low_rc | ss | 1.71 V | -20 C | low | 0.87 | slow transistors, low passives |
| ff_hot_high_rc | ff | 1.89 V | 100 C | high | 1.18 | fast transistors, high passives |
| ff_cold | ff | 1.89 V | -20 C | low | 0.87 | fast and cold |

Slow and cold at low supply is the locked ss_cold corner itself, so it is not repeated here.

## Running

The corners are in `crossings/crossings.toml`, which includes the project's configuration and adds them, so `signoff sim` runs any bench at them. `make crossings` runs each bench of the table below at every crossing corner, two runs at a time (`CROSSING_JOBS`), and `BENCHES="comp_gm reg_loop"` picks a subset. Each run's printed figures and its CPU time (user and system time of `signoff sim` and its ngspice process, from `/usr/bin/time`) go to `build/crossings/`, and `meas/crossings.py` holds each figure to its row and writes `build/crossings/table.md`. The target fails when a row is missed or a run gives no value.

| Block | Bench | Rows judged |
|---|---|---|
| Compensator array | comp_gm | gm_margin |
| Regulators | reg_loop | regulator_phase_margin |
| Ring, kick, quench control | startup | line_swing, start_time |
| Receivers, clock gates, output drivers | startup | direction, phase_order, rail_to_rail |
| Receivers, clock gates, output drivers | duty, nominal sample | duty_low, duty_high, mismatch_direction |

Only rows that hold at every corner are judged. The frequency and supply current rows hold at tt alone and are left out. duty runs without mismatch (`--samples 0`), and its nominal figures are held to the limits of the mismatch rows.

## Results

Every figure below is from the schematic (no layout exists yet), made by `make crossings BENCHES="comp_gm reg_loop"` at commit 45f3619. CPU times are per run, with two runs at once.

| Block | Bench | Corner | Figure | Limit | Value | Status | CPU time |
|---|---|---|---|---|---|---|---|
| Compensator array | comp_gm | ss_hot | margin | at least 1 | 1.861 | met | 4.0 s |
| Compensator array | comp_gm | ff_hot_low_vdd | margin | at least 1 | 4.529 | met | 4.2 s |
| Compensator array | comp_gm | ss_cold_low_rc | margin | at least 1 | 4.318 | met | 4.1 s |
| Compensator array | comp_gm | ff_hot_high_rc | margin | at least 1 | 2.535 | met | 4.0 s |
| Compensator array | comp_gm | ff_cold | margin | at least 1 | 7.739 | met | 4.5 s |
| Regulators | reg_loop | ss_hot | pm_deg | at least 45 deg | 81.7 deg | met | 6.7 s |
| Regulators | reg_loop | ff_hot_low_vdd | pm_deg | at least 45 deg | 81.5 deg | met | 6.2 s |
| Regulators | reg_loop | ss_cold_low_rc | pm_deg | at least 45 deg | 43.0 deg | missed | 8.6 s |
| Regulators | reg_loop | ff_hot_high_rc | pm_deg | at least 45 deg | 79.9 deg | met | 7.2 s |
| Regulators | reg_loop | ff_cold | pm_deg | at least 45 deg | 76.7 deg | met | 7.1 s |

The compensator margin is lowest at ss_hot (1.86, against 2.41 at ss_cold), where slow transistors meet the highest line loss: R_total is 24.7 Ohm there and the line's Q at 3 GHz is 5.0 (comp_gm, ss_hot).

### Receiver regulator at slow transistors and low passives

At ss_cold_low_rc the receiver regulator with its light stand-in load keeps 43.0 degrees of phase margin, under the 45 degrees of the regulator_phase_margin row. Its other loops there read 73.1 (compensator rail, light), 80.2 (with the quenched array), 82.3 (compensator rail, full) and 68.2 degrees (receiver rail, full). The same loop reads 56.6 degrees at ss_cold and 75.9 at tt.

The light stand-in (self-biased inverters, wn 165) draws 1.85 mA at tt but only 0.31 mA at ss and -20 C, so the pass device's transconductance and the rail pole fall, and the loop crosses over at 0.63 MHz instead of 1.76 MHz. That is close to the zero that the Miller resistor xzero and capacitor xmiller set in the error amplifier (about 0.6 MHz with nominal passives). Below the zero the loop has two integrators and its phase falls to -146 degrees between 200 and 300 kHz, and it recovers only to -137 degrees by the crossover. With low passives the kit's res_high_po sheet resistance is 277 against 370 Ohm/sq at high, and the MIM capacitance 1.78 against 2.23 fF/um2, so the zero sits about 1.67 times higher than at ss_cold and gives less phase lead at the crossover.

The cause was confirmed with a copy of the light-load receiver loop from reg_loop, run at ss_cold_low_rc with xzero's length and xmiller's width scaled to their high-corner values (the copy is not kept):

| xzero | xmiller | Phase margin | Crossover |
|---|---|---|---|
| as drawn (lzero 100) | as drawn (wmiller 57) | 43.0 deg | 0.63 MHz |
| lzero 133.6 | as drawn | 53.0 deg | 0.68 MHz |
| as drawn | wmiller 71.4 | 47.3 deg | 0.58 MHz |
| lzero 133.6 | wmiller 71.4 | 57.8 deg | 0.64 MHz |

With both scaled, the margin is back to that of ss_cold (56.6 degrees), so the product of the Miller resistor and capacitor accounts for the whole loss. The circuit has not been changed, and the miss stands in the pending list.

At ff_hot_low_vdd the full receiver stand-in draws 25.8 mA (7.4 mA at tt), the pass gate sits at 0.31 V with 116 mV across the pass device, and the rail is 1.594 V. The loop's DC gain there is 20.8 dB against 46.7 dB at tt. Its phase margin is 111 degrees, and the row is met.

## Not run yet

startup and duty have not been run at the crossing corners. The receiver, clock gate and output driver path is being changed to cure the outputs that stick high at ss_cold, and runs of the present path would measure a circuit that is about to be replaced. They are to be run with `make crossings BENCHES="startup duty"` once the new path is in place. At tt a startup run takes about 7.5 minutes and a nominal duty run about 5 minutes, so the ten runs take about an hour of CPU.
