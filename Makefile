PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KIT_CELLS_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all sequencer test startup signoff clean

all: sequencer

sequencer: build/spice/sequencer.spice

build/synth/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/sequencer.log -c rtl/synth.tcl

build/spice/sequencer.spice: build/synth/sequencer.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py build/synth/sequencer.json $(KIT_CELLS_SPICE) -o $@

test:
	$(PYTHON) -m pytest -q tests

startup: all
	signoff sim signoff/rotor.toml startup --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
