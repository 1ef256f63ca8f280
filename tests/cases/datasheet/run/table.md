| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak-to-peak swing of each line at each tap | at least 1 | 1.2387 | V | ss_cold | 1.2387 | 1.3 | met on the schematic |
| Oscillation frequency | at least 2.7, at most 3.3 | 2.9919 | GHz | tt | 2.9919 | 2.9919 | met on the schematic |
| Mean VDD current while oscillating (stretch) | at most 15 | 28.968 | mA | tt | 28.968 | 28.968 | missed on the schematic (stretch) |
| Duty cycle, highest phase, untrimmed mismatch | at most 55 | 53.108 | % | tt sample 2 | 51.251 | 53.108 | met on the schematic |
| Model frequency against the transistors at the same corner | at most 2 |  | % |  |  |  | not measured |
| Peak-to-peak period deviation under VDD ripple | at most 3.5 |  | ps |  |  |  | not measured |
| Worst setup slack of the routed sequencer | at least 0 | 0.1567 | ns | tt | 0.1567 | 0.1567 | met on the schematic |
| Shortest output pulse over nine starts and disables | at least 100 | 143.33 | ps | tt part=1 | 143.33 | 150.51 | met on the schematic |
