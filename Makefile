PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KIT_CELLS_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# the measurements and their tests run in the project's own environment
VENV = build/venv
VENV_PYTHON = $(VENV)/bin/python3
PACKAGES = numpy==2.4.6 scipy==1.17.1 pytest==9.2.0
PLOT_PACKAGES = matplotlib==3.11.2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all venv sequencer flow layout plot plots test startup noise split signoff crossings crossing_runs clean

all: venv sequencer layout

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

sequencer: build/spice/sequencer.spice build/synth/sequencer.v

build/synth/sequencer.json build/synth/sequencer.v &: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/sequencer.log -c rtl/synth.tcl

build/spice/sequencer.spice: build/synth/sequencer.json rtl/spice_netlist.py | venv
	$(VENV_PYTHON) rtl/spice_netlist.py build/synth/sequencer.json $(KIT_CELLS_SPICE) -o $@

# the sequencer through the stock OpenROAD flow, afresh each time, with its slack and violations
flow: venv
	rm -rf build/flow
	PDK_ROOT=$(PDK_ROOT) flow/run.sh build/flow > build/flow.log 2>&1 || { tail -20 build/flow.log; exit 1; }
	$(VENV_PYTHON) meas/flow_figures.py build/flow

layout: build/layout/comp_pair.gds

# magic exits 0 after an error in its script, so the old GDS goes first and a new one must appear
build/layout/comp_pair.gds: layout/comp_pair.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comp_pair.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

plot: build/layout/comp_pair.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/comp_pair_layout.png

# datasheet plots from a finished sign-off run, never run by CI
RUNS ?= build/signoff/rotor/spec

plots: $(VENV)/.plotting
	$(VENV_PYTHON) doc/plots.py $(RUNS)

$(VENV)/.plotting: $(VENV)/.installed
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(PLOT_PACKAGES)
	touch $@

test: venv
	$(VENV_PYTHON) -m pytest -q tests

startup: all
	signoff sim signoff/rotor.toml startup --corner tt

# phase-noise and jitter estimate from .noise at tt, never run by CI
noise: all
	signoff sim noise/noise.toml noise --corner tt

# supply current by block at tt, never run by CI
split: all
	signoff sim power/power.toml split_supply --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# shortest benches at the crossing corners, never run by CI
CROSSING_CONFIG = crossings/crossings.toml
CROSSING_CORNERS := $(shell awk '/^\[\[corner\]\]/ {corner = 1} corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3; corner = 0}' $(CROSSING_CONFIG))
BENCHES ?= comp_gm reg_loop startup duty
CROSSING_JOBS ?= 2
CROSSING_LOGS = $(foreach bench,$(BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing_runs
	$(VENV_PYTHON) meas/crossings.py build/crossings --limits signoff/rotor.limits.toml --limits signoff/rotor.toml \
		--benches "$(BENCHES)" --corners "$(CROSSING_CORNERS)" --output build/crossings/table.md

crossing_runs: $(CROSSING_LOGS)

# a missed row makes signoff sim exit 1, so the status is ignored here and the table judges the printed figures
# duty runs its nominal sample, as --samples 0 leaves the mismatch rows out
build/crossings/%.log:
	mkdir -p build/crossings/runs
	-/usr/bin/time -f 'cpu_s %U %S' -o build/crossings/$*.time \
		signoff sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 \
		--out build/crossings/runs/$* > $@ 2>&1

clean:
	rm -rf build spec
