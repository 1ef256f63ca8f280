kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration for the datasheet table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 100
res = "low"
cap = "low"

[[spec]]
name = "line_swing"
figure = "startup.swing_min_v"
min = 1.0
unit = "V"
about = "Peak-to-peak swing of each line at each tap"

[[spec]]
name = "frequency"
figure = "startup.freq_ghz"
min = 2.7
max = 3.3
unit = "GHz"
corners = ["tt"]
reason = "typical corner only"
about = "Oscillation frequency"

[[spec]]
name = "supply_current_stretch"
figure = "startup.idd_ma"
max = 15
unit = "mA"
corners = ["tt"]
stretch = true
about = "Mean VDD current while oscillating (stretch)"

[[spec]]
name = "duty_high"
figure = "duty.duty_max_pct"
max = 55
unit = "%"
samples = 3
about = "Duty cycle, highest phase, untrimmed mismatch"

[[spec]]
name = "model_frequency"
figure = "model.err_pct"
max = 2
unit = "%"
about = "Model frequency against the transistors at the same corner"
