include = "signoff/macro.limits.toml"

[library]
schematic = "spice/{cell}.spice"
cells = ["comp_pair", "ring"]

[[cell]]
name = "comp_pair"
layout = "build/layout/comp_pair.gds"

[[bench]]
name = "startup"
deck = "bench/startup.sp"

[[bench]]
name = "duty"
deck = "bench/duty.sp"

[[bench]]
name = "disable_window"
deck = "bench/disable_window.sp"

[[bench]]
name = "sequencer_flow"
command = "flow/run.sh $SIGNOFF_DIR/flow"
no_corners = "the flow times its own corners"

[[spec]]
name = "ripple_period"
figure = "ripple.pdev_pp_ps"
max = 3.5
unit = "ps"
corners = ["tt", "ss_cold"]
about = "Peak-to-peak period deviation under VDD ripple"

[[spec]]
name = "sequencer_setup_slack"
figure = "sequencer_flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Worst setup slack of the routed sequencer"

[[spec]]
name = "disable_window_pulse"
figure = "disable_window.min_pulse_ps"
min = 100
unit = "ps"
at = {part = [1, 2]}
corners = ["tt"]
reason = "a test case"
about = "Shortest output pulse over nine starts and disables"
