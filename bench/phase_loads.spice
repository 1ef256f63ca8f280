* what the processor's clock tree puts on each phase: 50 fF of wire and a clkbuf_16
.subckt phase_loads ph0 ph90 ph180 ph270 vdd vss
cw0 ph0 vss 50f
cw90 ph90 vss 50f
cw180 ph180 vss 50f
cw270 ph270 vss 50f
xb0 ph0 vss vss vdd vdd t0 sky130_fd_sc_hd__clkbuf_16
xb90 ph90 vss vss vdd vdd t90 sky130_fd_sc_hd__clkbuf_16
xb180 ph180 vss vss vdd vdd t180 sky130_fd_sc_hd__clkbuf_16
xb270 ph270 vss vss vdd vdd t270 sky130_fd_sc_hd__clkbuf_16
.ends phase_loads
