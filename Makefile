# AUREL build, tests and sign-off

PYTHON ?= python3
# KLayout's Python module for the layout scripts
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/aurel.toml
LAYOUTS := build/layout/aurel_ea.gds build/layout/aurel_fb.gds

# abc hangs when TERM is unset and TMPDIR is long
export TMPDIR := /tmp

all: build/spice/aurel_ctrl.spice build/ctrl/ready_state.inc build/spice/aurel_ctrl_xspice.spice \
	build/spice/aurel_ldo_xspice.spice build/spice/aurel_ldo_open.spice $(LAYOUTS) \
	build/extracted/aurel_ea_lumped.spice

build/ctrl/aurel_ctrl.v: rtl/aurel_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -c scripts/synth_ctrl.tcl -l build/ctrl/synth.log

build/spice/aurel_ctrl.spice: build/ctrl/aurel_ctrl.v scripts/ctrl_to_spice.py
	$(PYTHON) scripts/ctrl_to_spice.py $< $@

build/ctrl/ready_state.inc: build/spice/aurel_ctrl.spice scripts/ctrl_state.py
	$(PYTHON) scripts/ctrl_state.py $< $@

build/layout/aurel_ea.gds: layout/aurel_ea.py layout/rows.py layout/sky130_draw.py spice/aurel_ea.spice
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/aurel_ea.py spice/aurel_ea.spice $@

build/layout/%.gds: layout/%.py layout/sky130_draw.py
	mkdir -p build/layout
	$(LAYOUT_PYTHON) $< $@

layout: $(LAYOUTS)

# Magic's netlist of the drawn amplifier, and the one the regulator's rows simulate
build/extracted/aurel_ea.spice: build/layout/aurel_ea.gds spice/aurel_ea.spice signoff/aurel_ea.toml
	signoff extract signoff/aurel_ea.toml aurel_ea

build/extracted/aurel_ea_lumped.spice: build/extracted/aurel_ea.spice scripts/lump_couplings.py
	$(PYTHON) scripts/lump_couplings.py $< $@

doc/layout_%.png: build/layout/%.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

plots: $(LAYOUTS:build/layout/%.gds=doc/layout_%.png)

build/spice/aurel_ctrl_xspice.spice: build/ctrl/aurel_ctrl.v scripts/ctrl_to_xspice.py scripts/ctrl_to_spice.py scripts/ctrl_state.py
	$(PYTHON) scripts/ctrl_to_xspice.py $< $@

build/spice/aurel_ldo_xspice.spice: spice/aurel_ldo.spice scripts/ldo_variants.py
	mkdir -p build/spice
	$(PYTHON) scripts/ldo_variants.py xspice $< $@

build/spice/aurel_ldo_open.spice: spice/aurel_ldo.spice scripts/ldo_variants.py
	mkdir -p build/spice
	$(PYTHON) scripts/ldo_variants.py open $< $@

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: build/.deps

# the project's own tests
test: all deps
	$(PYTHON) -m pytest -q tests

# the regulator at tt: eco start-up and a normal-range load step, with a plot
demo: all deps
	$(PYTHON) scripts/demo.py

# datasheet plots from runs of their own at tt, tables and sample plots from a sign-off run
# ripple runs once without mismatch here, since its row's 30 samples take half an hour on
# one core, and loop runs in phase A alone at 1.8 V, the case that the plots show.
SIGNOFF_RUN ?= build/signoff
SIGNOFF_SOURCE ?= the sign-off run in $(SIGNOFF_RUN)
DATASHEET_RUNS := build/datasheet
# the model bench's run whose eco noise density the datasheet plots
NOISE_RUN ?= tt_sample_1

datasheet: all deps plots
	rm -rf $(DATASHEET_RUNS)
	mkdir -p $(DATASHEET_RUNS)
	for bench in startup loadstep; do \
		signoff sim $(CONFIG) $$bench --corner tt -j 1 --out $(DATASHEET_RUNS)/$$bench || exit 1; \
	done
	signoff sim bench/datasheet.toml loadstep_none --corner tt -j 1 --out $(DATASHEET_RUNS)/loadstep_none
	signoff sim $(CONFIG) loop --corner tt --at phase=0 --at vdd=1.8 -j 1 --out $(DATASHEET_RUNS)/loop
	signoff sim $(CONFIG) ripple --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/ripple
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) $(SIGNOFF_RUN)/aurel doc --signoff-source "$(SIGNOFF_SOURCE)" \
		--noise $(SIGNOFF_RUN)/aurel/spec/model/$(NOISE_RUN)/noise_density.csv
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) doc/datasheet.md --source "$(SIGNOFF_SOURCE)"

# the whole sign-off; the pending list is printed whatever the verdict
# The blocks' own sign-offs run beside the regulator's on two cores, so their runs fill the
# gaps that the regulator's long runs leave.
signoff: all
	mkdir -p build/signoff
	status=0; \
	signoff run signoff/aurel_ea.toml -j 2 > build/signoff/aurel_ea.log 2>&1 & blocks=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$blocks || status=$$?; \
	signoff run signoff/aurel_fb.toml -j 2 > build/signoff/aurel_fb.log 2>&1 || status=$$?; \
	echo; cat build/signoff/aurel_ea.log build/signoff/aurel_fb.log; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# corner crossings outside CI, written to doc/crossings.md; CROSSINGS=loop reruns that bench alone
CROSSINGS ?=
crossings: all
	$(PYTHON) scripts/crossings.py -j 4 $(if $(CROSSINGS),--bench $(CROSSINGS))

clean:
	rm -rf build/ctrl build/spice build/demo build/datasheet build/layout build/extracted build/.deps

.PHONY: all deps layout plots test demo datasheet signoff check crossings clean
