XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl layout extracted layout-picture deps conversion conversion-full-scale settle-long test unit clean modulator-dc sequencer-cosim strongarm int1-charge datasheet-plots sequencer-reset sequencer-flow sequencer-tb
all: cells rtl layout

# XSCHEM LEAF CELLS
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/cells) $<
	@test -s $@

# DRAWN CCA CORE
# cca_open's schematic for the LVS holds every level below it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OPEN_PARTS := spice/cca_open.spice spice/dc_path.spice $(addprefix build/cells/,cca_amp.spice chopper.spice chopper_n.spice rseg.spice)

cells: build/cells/cca_open.spice

build/cells/cca_open.spice: $(OPEN_PARTS)
	cat $^ > $@

layout: build/gds/cca_open.gds build/gds/bias.gds

build/layout/cca_open.gds build/layout/bias.gds &: layout/cca_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cca_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -q "^layout written" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

build/gds/%.gds: build/layout/%.gds layout/marks.py
	@mkdir -p build/gds
	$(PYTHON) layout/marks.py $< $@

# EXTRACTED CCA CORE FOR THE MACRO CONFIGURATION
# Magic's netlist has every finger as a device of its own. The merged copy
# gives each set of parallel fingers one device with m, and grounds the small
# couplings away from the signal nets.
extracted: build/extracted/cca_open_merged.spice

build/extracted/cca_open.spice: build/gds/cca_open.gds build/cells/cca_open.spice
	$(SIGNOFF) extract signoff/cca_core.toml cca_open

build/extracted/cca_open_merged.spice: build/extracted/cca_open.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py $< $@

# PICTURE OF THE DRAWN CORE, committed as doc/cca_core_layout.png
layout-picture: build/gds/cca_open.gds
	$(PYTHON) layout/picture.py $< doc/cca_core_layout.png

# SEQUENCER FOR D_COSIM
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

clean:
	rm -rf build

# MAIN JOB AND TESTS
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

conversion: deps cells rtl layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml conversion --corner tt --at vin_mv=-40,40

# Full scale (+50 and -50 mV) at the two hot corners, four whole-macro runs
conversion-full-scale: deps cells rtl layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml conversion --corner ss_hot --at vin_mv=-50,50
	$(SIGNOFF) sim signoff/nanchop.toml conversion --corner ff_hot --at vin_mv=-50,50

# Settling against a 200 us record at the five corners, five runs of about
# 25 minutes of one core each
settle-long: deps cells rtl layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml cca_settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at record_us=200 -j 5

# SEQUENCER
# The flow works in the bench's own run folder under build/signoff.
sequencer-reset: deps
	$(SIGNOFF) sim signoff/nanchop.toml sequencer_reset --corner tt

sequencer-flow: deps
	$(SIGNOFF) sim signoff/nanchop.toml sequencer_flow --corner tt

sequencer-tb: deps
	$(SIGNOFF) sim signoff/nanchop.toml sequencer_tb --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn core's is short and
# would otherwise hold the macro's back; each log is printed when both end.
test: unit cells rtl layout extracted
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== $(SIGNOFF) run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || failed=1; \
	done; exit $$failed

# OWN CHECKS OUTSIDE THE ROWS
modulator-dc: deps cells layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml modulator_dc --corner tt

sequencer-cosim: deps cells rtl layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml sequencer_cosim --corner tt

strongarm: deps cells layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml strongarm_decide --corner tt

int1-charge: deps cells layout extracted
	$(SIGNOFF) sim signoff/nanchop.toml int1_charge --corner ff_hot
	$(SIGNOFF) sim signoff/nanchop.toml modulator_cca --corner ff_hot

# DATASHEET CURVES
# Three tt runs one after another, about 5 minutes of one core (cca_settle
# takes 4). The pictures are committed, the records stay in build/plots.
PLOT_BENCHES := cca_settle cca_ac_curve cca_noise_curve

datasheet-plots: deps cells rtl layout extracted
	for bench in $(PLOT_BENCHES); do \
	  $(SIGNOFF) sim signoff/nanchop.toml $$bench --corner tt --out build/plots/$$bench || exit 1; \
	done
	$(PYTHON) doc/plots/datasheet_plots.py --runs build/plots --out doc
