# Crossing runs

The four locked corners move process, supply, temperature and the passives together: tt, ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high, cwire 1.18), ss_hot (ss, 1.71 V, 100 C, resistors and capacitors high, cwire 1.18) and ff_hot (ff, 1.89 V, 100 C, resistors and capacitors low, cwire 0.87). The specification's ranges (VDD 1.71 to 1.89 V, -20 to 100 C) also allow the combinations in between, so each block's shortest bench is run once more at the crossing corners below. These runs are not part of CI. vref is 1.2 V and iref 10 uA at every corner, as at the locked corners.

| Corner | Process | VDD | Temperature | Resistors and capacitors | cwire | Crossing |
|---|---|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.71 V | 100 C | low | 0.87 | fast and hot at low supply |
| ss_cold_low_rc | ss | 1.71 V | -20 C | low | 0.87 | slow transistors, low passives |
| ff_hot_high_rc | ff | 1.89 V | 100 C | high | 1.18 | fast transistors, high passives |
| ff_cold | ff | 1.89 V | -20 C | low | 0.87 | fast and cold |

Slow and cold at low supply is the locked ss_cold corner itself, and slow and hot at low supply the locked ss_hot, so neither is repeated here. The results further down that name ss_hot are from the time when it was a crossing.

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

## Results on the present circuit

The figures in this section are from `make crossings CROSSING_JOBS=4` and from `signoff sim crossings/crossings.toml disable_window` at the three fast crossing corners, on the circuit whose flip-flops are clocked by the preceding phase's receiver (commit b1d7f6e), schematic with the compensator pair's extracted layout in all 28 sections, beside up to seven other runs on eight cores (outside CI). disable_window at ss_cold_low_rc is from `signoff sim signoff/crossing_order.toml disable_window` on a copy of the tree with the same netlists, before that commit. Order faults are counted from en's first rising edge with ph0 due first. disable_window is judged against its own three rows. The CPU times are user and system time, and a disable_window time covers both of its parts. The startup and disable_window phase order at ss_cold_low_rc are also rows of CI, in the own configuration `signoff/crossing_order.toml`.

| Block | Bench | Corner | Figures | Status | CPU time |
|---|---|---|---|---|---|
| Compensator array | comp_gm | ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | margin 3.93, 4.67, 2.29, 6.43 | met | 9 to 10 s |
| Regulators | reg_loop | the same four | phase margin 85.0, 75.5, 64.3, 70.6 deg | met | 14 to 24 s |
| Whole macro | startup | ff_hot_low_vdd | swing 1.145 V, 13.5 ns to 90%, lag 89.2 deg, no order fault, output swing 1.045, duty 47.3 to 47.7%, 21.5 mA | met | 658 s |
| Whole macro | startup | ss_cold_low_rc | swing 1.111 V, 5.67 ns, lag 87.3 deg, no order fault, output swing 0.944, duty 36.9 to 39.4%, 15.3 mA | duty missed | 761 s |
| Whole macro | startup | ff_hot_high_rc | swing 1.085 V, 10.5 ns, lag 88.9 deg, no order fault, output swing 1.042, duty 51.7 to 51.9%, 29.3 mA | swing target and current missed | 630 s |
| Whole macro | startup | ff_cold | swing 1.153 V, 4.14 ns, lag 88.9 deg, no order fault, output swing 1.054, duty 53.2 to 53.4%, 18.6 mA | met | 644 s |
| Whole macro | duty, nominal | ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | duty 47.2 to 47.6%, 38.8 to 40.5%, 51.7 to 51.8%, 53.2 to 53.4% | ss_cold_low_rc missed | 255 to 385 s |
| Whole macro | disable_window | ff_hot_low_vdd, ff_hot_high_rc, ff_cold | no order fault, shortest pulse 154.2, 172.2 and 148.5 ps, no toggle while disabled | met | 1143, 1201 and 1218 s |
| Whole macro | disable_window | ss_cold_low_rc | 4 and 3 order faults in the two parts, shortest pulse 73.5 ps, no toggle while disabled | order and pulse missed | not recorded |

At ss_cold_low_rc every start of the startup and disable_window benches is in phase order. Seven of the nine shutdowns in disable_window there end with one more ph270 pulse, three of them with ph180 and ph270, after the others' last, because a rising shut reaches the next phase's flip-flop a cycle late at that corner (document Design failures, section Enables and hand-offs too slow at slow transistors); the shortest pulses, 73.5 and 77.3 ps in the two parts, are ph270 pulses, one at a shutdown and the other the first of a start whose en fell at its edge. The duty there stays under the 45% row. At ff_hot_high_rc the line's loss is highest and hot, the footers run near full conduction, and the swing stays under the own 1.1 V row and the current over the own 24 mA row.

## Results with the wider flip-flop precharge

The figures in this section are of the circuit of commit 1f1bd74, whose flip-flops were each clocked by their own phase's receiver.

The figures in this section are from `make crossings CROSSING_JOBS=4` and from `signoff sim crossings/crossings.toml disable_window` at each crossing corner, on the circuit whose flip-flops precharge their second stage through 5 um times their strength (commit 1f1bd74), schematic with the compensator pair's extracted layout in all 28 sections, beside up to eight other runs on eight cores (outside CI). disable_window is judged against its own three rows. The CPU times are user and system time, and a disable_window time covers both of its parts. The order faults are counted from en's first rising edge with ph0 due first, as every bench now counts them: the startup and disable_window runs at the four crossing corners were run again on the same circuit with that count (`signoff sim` at commit f631a64, outside CI), and their other figures came out the same. The startup and disable_window phase order at ss_cold_low_rc are also rows of CI, in the own configuration `signoff/crossing_order.toml`.

| Block | Bench | Corner | Figures | Status | CPU time |
|---|---|---|---|---|---|
| Compensator array | comp_gm | ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | margin 3.93, 4.67, 2.29, 6.43 | met | 6 to 8 s |
| Regulators | reg_loop | the same four | phase margin 85.0, 75.5, 64.3, 70.6 deg | met | 7 to 19 s |
| Whole macro | startup | ff_hot_low_vdd | swing 1.144 V, 13.5 ns to 90%, lag 89.2 deg, no order fault, output swing 1.045, duty 47.5 to 47.8%, 21.4 mA | met | 546 s |
| Whole macro | startup | ss_cold_low_rc | swing 1.112 V, 5.67 ns, lag 87.2 deg, 2 order faults, output swing 0.957, duty 38.1 to 40.4%, 15.3 mA | order and duty missed | 621 s |
| Whole macro | startup | ff_hot_high_rc | swing 1.084 V, 10.5 ns, lag 88.9 deg, no order fault, output swing 1.042, duty 51.9 to 52.1%, 29.2 mA | swing target and current missed | 530 s |
| Whole macro | startup | ff_cold | swing 1.153 V, 4.14 ns, lag 88.9 deg, no order fault, output swing 1.054, duty 53.3 to 53.5%, 18.5 mA | met | 527 s |
| Whole macro | duty, nominal | ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | duty 47.4 to 47.7%, 38.0 to 40.3%, 51.9 to 52.0%, 53.2 to 53.4% | ss_cold_low_rc missed | 210 to 304 s |
| Whole macro | disable_window | ff_hot_low_vdd, ff_hot_high_rc, ff_cold | no order fault, shortest pulse 154.6, 171.6 and 148.3 ps, no toggle while disabled | met | 879, 977 and 951 s |
| Whole macro | disable_window | ss_cold_low_rc | 9 and 6 order faults in the two parts, shortest pulse 31.4 ps, no toggle while disabled | order and pulse missed | 1249 s |

At ss_cold_low_rc the startup bench's outputs open ph90, ph0, ph90, ph180, ph270: ph90's first pulse comes before ph0's first. In disable_window there, ph90's first pulse comes before ph0's at starts too, and eight of the nine shutdowns end with a round of ph90, ph180 and ph270 after ph0's last pulse, so ph0 shuts a cycle before the other three; the ninth ends with two ph270 pulses in a row. The shortest pulses are first pulses of a start. The duty there stays under the 45% row. At ff_hot_high_rc the line's loss is highest and hot, the footers run near full conduction, and the swing stays under the own 1.1 V row and the current over the own 24 mA row.

## Results with the amplitude loop

Every figure in this section is from `make crossings CROSSING_JOBS=4` on the tree of commit 7f18fec, schematic with the compensator pair's extracted layout in all 28 sections, four runs at once beside up to four other runs on eight cores (outside CI). Two later commits were not run at the crossings. 3c81445 made the preset hold the footer gates whenever the integrator is not running, which changes nothing once the shorts have opened. f4d79a0 made the shorts low-threshold switches, after a quenched core held a 0.5 V oscillation with standard ones (document Design failures, section Quench that no longer held the ring). The startup and duty runs begin from an operating point with the shorts closed, where that oscillation had not grown, but their figures are of the earlier shorts. The sections from this one on describe earlier circuits and are kept for their history.

| Block | Bench | Corner | Figures | Status | CPU time |
|---|---|---|---|---|---|
| Compensator array | comp_gm | ss_hot, ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | margin 2.02, 3.93, 4.67, 2.29, 6.42 | met | 17 to 19 s |
| Regulators | reg_loop | the same five | phase margin 86.9, 85.0, 75.5, 64.3, 70.6 deg | met | 22 to 43 s |
| Whole macro | startup | ss_hot | swing 1.068 V, 12.1 ns to 90%, lag 89.0 deg, 1 order fault, output swing 0.997, duty 39.6 to 40.0%, 23.2 mA | swing target, duty and order missed | 800 s |
| Whole macro | startup | ff_hot_low_vdd | swing 1.152 V, no output edge | outputs missed | 817 s |
| Whole macro | startup | ss_cold_low_rc | swing 1.112 V, 5.52 ns, lag 87.3 deg, no order fault, output swing 0.961, duty 38.5 to 40.6%, 14.9 mA | duty missed | 921 s |
| Whole macro | startup | ff_hot_high_rc | swing 1.083 V, 9.97 ns, lag 88.9 deg, no order fault, output swing 1.042, duty 51.9 to 52.1%, 29.0 mA | swing target and current missed | 790 s |
| Whole macro | startup | ff_cold | swing 1.153 V, 4.14 ns, lag 88.9 deg, no order fault, output swing 1.054, duty 53.3 to 53.5%, 18.4 mA | met | 726 s |
| Whole macro | duty, nominal | ss_hot, ff_hot_low_vdd, ss_cold_low_rc, ff_hot_high_rc, ff_cold | duty 39.9 to 40.2%, 47.4 to 47.7%, 39.4 to 41.2%, 51.9 to 52.0%, 53.2 to 53.4% | ss_hot and ss_cold_low_rc missed | 328 to 461 s |

The locked line swing row (1.0 V) is met at every crossing, and the loop brings the ss_hot swing from 0.914 V to 1.068 V, but the own 1.1 V row is missed at ss_hot and ff_hot_high_rc. At both the line's resistance is high and hot, Rp is lowest, and the footers run near full conduction. At ff_hot_high_rc that costs 29.0 mA against the own 24 mA row.

Three misses belong to the clock path, whose redesign (commit bfc13e8) had not been run at the crossings before. At slow transistors with a hot die or low passives the outputs' duty falls to 38.5 to 41%, and at ss_hot the first ph270 pulse came a cycle late. At ff_hot_low_vdd the startup run gave no output edge at all. A second run there with the clock path's nodes saved showed the gate enables rising in order, 23.7 to 23.9 ns after time zero, while ph0's set-reset node stayed between 1.1 and 1.35 V, so its set and reset windows overlap there and neither wins. The duty run at the same corner, enabled 4 ns earlier, gave 47.4%. None of these is mended, and they stand in the pending list.

## Results on earlier circuits

Every figure below is from a schematic run, with the compensator pair's extracted layout in all 28 sections, made by `make crossings CROSSING_JOBS=3` on the tree of commit d06b33f. Two changes landed while it ran: the duty deck that stops 9 ns after ready (every duty run but ss_hot's used it) and the quench drivers written as multi-finger devices (fc9cef2). CPU times are per run, with eight to ten runs at once on eight cores.

| Block | Bench | Corner | Figure | Limit | Value | Status | CPU time |
|---|---|---|---|---|---|---|---|
| Compensator array | comp_gm | ss_hot | margin | at least 1 | 1.660 | met | 14 s |
| Compensator array | comp_gm | ff_hot_low_vdd | margin | at least 1 | 4.206 | met | 14 s |
| Compensator array | comp_gm | ss_cold_low_rc | margin | at least 1 | 3.572 | met | 19 s |
| Compensator array | comp_gm | ff_hot_high_rc | margin | at least 1 | 2.371 | met | 14 s |
| Compensator array | comp_gm | ff_cold | margin | at least 1 | 7.015 | met | 13 s |
| Regulators | reg_loop | ss_hot | pm_deg | at least 45 deg | 81.7 deg | met | 23 s |
| Regulators | reg_loop | ff_hot_low_vdd | pm_deg | at least 45 deg | 81.5 deg | met | 16 s |
| Regulators | reg_loop | ss_cold_low_rc | pm_deg | at least 45 deg | 68.1 deg | met | 19 s |
| Regulators | reg_loop | ff_hot_high_rc | pm_deg | at least 45 deg | 63.0 deg | met | 20 s |
| Regulators | reg_loop | ff_cold | pm_deg | at least 45 deg | 69.4 deg | met | 33 s |
| Ring, kick, quench control | startup | ss_hot | swing_min_v | at least 1 V | 0.914 V | missed | 9.4 min |
| Ring, kick, quench control | startup | ss_hot | t90_max_ns | at most 15 ns | 8.59 ns | met | |
| Ring, kick, quench control | startup | ff_hot_low_vdd | swing_min_v, t90_max_ns | | 1.308 V, 4.93 ns | met | 9.8 min |
| Ring, kick, quench control | startup | ff_hot_high_rc | swing_min_v, t90_max_ns | | 1.084 V, 5.36 ns | met | 9.8 min |
| Ring, kick, quench control | startup | ff_cold | swing_min_v, t90_max_ns | | 1.509 V, 4.05 ns | met | 10.1 min |
| Receivers, gates, drivers | startup | ss_hot | lag, order faults, output swing, duty | | 86.1 deg, 0, 1.088, 47.6 to 49.2% | met | |
| Receivers, gates, drivers | startup | ff_hot_low_vdd | the same | | 88.3 deg, 0, 1.073, 50.2 to 51.0% | met | |
| Receivers, gates, drivers | startup | ff_hot_high_rc | the same | | 88.2 deg, 0, 1.044, 52.7 to 53.4% | met | |
| Receivers, gates, drivers | startup | ff_cold | the same | | 88.8 deg, 0, 1.071, 51.2 to 51.8% | met | |
| Receivers, gates, drivers | startup | ss_cold_low_rc | all | | no value, outputs stuck high | missed | 9.4 min |
| Receivers, gates, drivers | duty, nominal | ss_hot | duty, lag | 45 to 55%, 45 to 135 deg | 47.4 to 49.0%, 86.2 deg | met | 6.8 min |
| Receivers, gates, drivers | duty, nominal | ff_hot_low_vdd | duty, lag | | 50.0 to 50.8%, 88.3 deg | met | 6.6 min |
| Receivers, gates, drivers | duty, nominal | ff_hot_high_rc | duty, lag | | 52.5 to 53.2%, 88.2 deg | met | 6.6 min |
| Receivers, gates, drivers | duty, nominal | ff_cold | duty, lag | | 51.1 to 51.7%, 88.8 deg | met | 6.0 min |
| Receivers, gates, drivers | duty, nominal | ss_cold_low_rc | all | | no value, outputs stuck high | missed | 7.4 min |

The compensator margin is lowest at ss_hot (1.66), where slow transistors meet the highest line loss.

### Clock path after the stronger gates

The startup and duty benches were run again at every crossing corner with the widened clock gates and the receivers' 4.8 um pull-up, by `make crossings BENCHES="startup duty" CROSSING_JOBS=4` on the tree of commit 18e678c (schematic, extracted pair, outside CI, four runs at once on eight cores). They replace the startup and duty figures of the table above for the clock path. Every row is met except the line swing at ss_hot, which the circuit change did not touch.

| Bench | Corner | Swing | To 90% | Lag | Order faults | Output swing | Duty | Status | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| startup | ss_hot | 0.914 V | 8.59 ns | 86.4 deg | 0 | 1.089 | 48.0 to 49.3% | swing missed | 7.7 min |
| startup | ff_hot_low_vdd | 1.308 V | 4.93 ns | 88.3 deg | 0 | 1.075 | 50.3 to 51.1% | met | 8.1 min |
| startup | ss_cold_low_rc | 1.403 V | 6.62 ns | 88.7 deg | 0 | 1.116 | 47.6 to 48.6% | met | 8.0 min |
| startup | ff_hot_high_rc | 1.084 V | 5.36 ns | 88.2 deg | 0 | 1.047 | 52.7 to 53.3% | met | 8.0 min |
| startup | ff_cold | 1.505 V | 4.21 ns | 88.8 deg | 0 | 1.072 | 51.4 to 51.9% | met | 8.0 min |
| duty, nominal | ss_hot | | | 86.5 deg | | | 47.8 to 49.1% | met | 5.6 min |
| duty, nominal | ff_hot_low_vdd | | | 88.3 deg | | | 50.0 to 50.8% | met | 5.2 min |
| duty, nominal | ss_cold_low_rc | | | 88.2 deg | | | 46.7 to 48.4% | met | 5.7 min |
| duty, nominal | ff_hot_high_rc | | | 88.2 deg | | | 52.5 to 53.1% | met | 5.0 min |
| duty, nominal | ff_cold | | | 88.8 deg | | | 51.3 to 51.9% | met | 4.8 min |

### Outputs stuck high at slow transistors with low passives

At ss_cold_low_rc the ring runs at 3.17 GHz, the receivers' duty was 60 to 64%, and the clock gates' outputs no longer reached ground in the short low phase, so the output drivers' pulse generators stopped re-arming and every output stayed high after its first pulse. The gates' and-stage and output inverter were then made about twice as wide and the receivers' first pull-up went from 4.5 to 4.8 um (the failure note Gate outputs short of ground at slow transistors with low passives). A startup run at ss_cold_low_rc with those changes, outside `make crossings`, then met every row: swing 1.403 V, 6.62 ns to 90%, lag 88.7 deg, no order fault, output swing 1.116, duty 47.6 to 48.6%, 3.172 GHz (schematic, extracted pair, 8.1 min). The rerun of every crossing corner with the stronger gates is in the section above.

### Line swing at slow and hot

At ss_hot the lines settle at 0.914 V peak to peak, under the 1.0 V of line_swing, while the ring starts within 8.6 ns and the outputs meet their rows. Slow transistors at 100 C give the array the least gm (margin 1.66), and the met5 line's resistance is highest there, so the ring settles at a smaller amplitude. It has not been mended, and the miss stands in the pending list. Raising the compensator rail toward the 1.50 V the architecture allows, or a wider pair, are the candidates; both change the frequency, and the wider pair changes the drawn layout.

### Receiver regulator at slow transistors and low passives

The first crossing run of reg_loop gave 43.0 degrees at ss_cold_low_rc for the receiver regulator with its light stand-in load. The light stand-in draws 0.31 mA at ss and -20 C, so the loop crossed over at 0.63 MHz, next to the error amplifier's Miller zero, which low passives move 1.67 times higher than at ss_cold. A copy of that loop with xzero's length and xmiller's width scaled to their high-corner values gave 57.8 degrees, so the zero accounts for the loss. The bench also gave that regulator 10 nF of decoupling where the macro has 5 nF. The bench now uses the macro's own decoupling (then 5 nF), and the receiver regulator's zero resistor is 140 um long instead of 100 um: 68.1 degrees at ss_cold_low_rc above.
