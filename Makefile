PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KIT_CELLS_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# the measurements and their tests run in the project's own environment
VENV = build/venv
VENV_PYTHON = $(VENV)/bin/python3
PACKAGES = numpy==2.4.6 scipy==1.17.1 pytest==9.2.0
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all venv sequencer layout plot test startup signoff clean

all: venv sequencer layout

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

sequencer: build/spice/sequencer.spice

build/synth/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/sequencer.log -c rtl/synth.tcl

build/spice/sequencer.spice: build/synth/sequencer.json rtl/spice_netlist.py | venv
	$(VENV_PYTHON) rtl/spice_netlist.py build/synth/sequencer.json $(KIT_CELLS_SPICE) -o $@

layout: build/layout/comp_pair.gds

# magic exits 0 after an error in its script, so the old GDS goes first and a new one must appear
build/layout/comp_pair.gds: layout/comp_pair.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comp_pair.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

plot: build/layout/comp_pair.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/comp_pair_layout.png

test: venv
	$(VENV_PYTHON) -m pytest -q tests

startup: all
	signoff sim signoff/rotor.toml startup --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
