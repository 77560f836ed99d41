# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off of the telemetry modulator
# ------------------------------------------------------------------------------

CELLS    := integrator_first integrator_second comparator feedback_dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlist layout layout-png test sizing sweep tone run-tt signoff clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# the script deletes its old views first, so a failed run leaves no GDS
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator_first.tcl </dev/null
	@test -s build/layout/integrator_first.gds || { echo "Magic wrote no integrator_first.gds"; exit 1; }

layout-png: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py build/layout/integrator_first.gds doc/layout_integrator_first.png

# ------------------------------------------------------------------------------
# Loop and sizing
# ------------------------------------------------------------------------------

sizing:
	$(PYTHON) -m telemetry.sizing

sweep:
	$(PYTHON) -m telemetry.sweep doc/loop_sweep.rst

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

CORNER ?= tt

# about 80 CPU minutes a corner
tone: netlist
	@echo "modulator_tone at $(CORNER): 8,448 periods of the transistor modulator, about 80 minutes"
	signoff sim benches/long.toml modulator_tone --corner $(CORNER) --out build/tone/$(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

run-tt: netlist
	signoff sim signoff/modulator.toml modulator_dc --corner tt

signoff: netlist
	signoff run signoff/modulator.toml

clean:
	rm -rf build
