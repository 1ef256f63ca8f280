source /opt/signoff/sdc.tcl

set period 2.7
create_clock -name pck -period $period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# pck comes from the prescaler's last stage and rst_n from the quench control, both near an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n}]
# open drives one gate synchroniser and 40 fF of route, ready the macro pin
set_load 0.05 [get_ports {open ready}]

# reset
# rst_n is asynchronous to pck. Its release passes the two-stage synchroniser, and count and done
# keep their reset values until sync[1] rises, so no removal check applies. Its spread to the
# registers is bounded by one period instead of an input delay.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs
# Both outputs are resampled on other clocks (open by the gate synchroniser on the ring phase, ready
# by the processor), so only the short route beyond the pin counts. A fifth of the period is kept
# for it, and no hold budget is needed.
set outside [at_mean_arrival pck]
set_output_delay {*}$outside -max [expr {$period / 5}] [get_ports {open ready}]
set_output_delay {*}$outside -min 0 [get_ports {open ready}]
