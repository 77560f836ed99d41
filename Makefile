# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off of the telemetry modulator
# ------------------------------------------------------------------------------

CELLS    := integrator_first integrator_second comparator feedback_dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlist layout layout-png plots test sizing sweep sweep-extracted tone tone-fine model-validation crossings mismatch deck-step run-tt decimator signoff clean

all: netlist layout

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS) build/netlist/next_stage.spice

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# R21's drawn length, for the first integrator's load in its benches
build/netlist/next_stage.spice: build/netlist/integrator_second.spice telemetry/netlist.py
	$(PYTHON) -m telemetry.netlist next-stage $< > $@.partial || { rm -f $@.partial; exit 1; }
	mv $@.partial $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# every script in layout/ but the shared procedures draws one leaf
LAYOUTS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))

# each script deletes its own old views first, so a failed run leaves no GDS
layout: $(LAYOUTS:%=layout-%)

layout-%: layout/%.tcl layout/common.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no $*.gds"; exit 1; }

# one picture a drawn leaf
layout-png: layout
	for cell in $(LAYOUTS); do \
	    $(KLAYOUT_PYTHON) doc/layout_png.py build/layout/$$cell/$$cell.gds doc/layout_$$cell.png 500 || exit 1; \
	done

# datasheet curves from the last signoff run of the modulator
plots:
	$(PYTHON) doc/plots.py build/signoff/modulator doc

# ------------------------------------------------------------------------------
# Loop and sizing
# ------------------------------------------------------------------------------

sizing:
	$(PYTHON) -m telemetry.sizing

sweep:
	$(PYTHON) -m telemetry.sweep doc/loop_sweep.rst

sweep-extracted:
	$(PYTHON) -m telemetry.sweep extracted doc/loop_extracted.rst

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

CORNER ?= tt

tone: all
	@echo "modulator_tone at $(CORNER): 8,448 periods of the transistor modulator, about 2.5 CPU hours"
	signoff sim benches/long.toml modulator_tone --corner $(CORNER) --out build/tone/$(CORNER)

# Edge times move by tens of ps at reltol = 1e-3, so the tone is also run at 1e-4
tone-fine: all
	@mkdir -p build/tone
	sed '1a .option reltol=1e-4' benches/modulator_tone.sp > build/tone/modulator_tone_fine.sp
	@echo "modulator_tone_fine at $(CORNER): the tone run at reltol = 1e-4, 2.5 CPU hours or more"
	signoff sim benches/long.toml modulator_tone_fine --corner $(CORNER) --out build/tone/fine_$(CORNER)

# both tone runs beside each other, then the model over the same periods
model-validation: all
	@echo "modulator_tone at tt and ss_cold, about 2.5 CPU hours each on two cores, then the model"
	-signoff sim benches/long.toml modulator_tone --corner tt --out build/tone/tt & \
	 signoff sim benches/long.toml modulator_tone --corner ss_cold --out build/tone/ss_cold & wait
	-signoff sim benches/long.toml model_tone --corner tt,ss_cold -j 2 --out build/validation
	$(PYTHON) -m telemetry.validation build/tone build/validation doc/model_validation.rst

CROSSINGS    := ss_cold_lowrc,ff_hot_lowv,ff_hot_lowv_highrc
DUTY_CORNERS := ff_cold,ff_hot,ss_cold_lowrc,ss_hot
CROSSING_RUN := signoff sim benches/long.toml noise_first stability_first stability_second modulator_dc \
                --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings
DUTY_RUN     := signoff sim benches/long.toml model_duty45 model_duty55 \
                --corner $(DUTY_CORNERS) --samples 0 -j 3 --out build/crossings_model
MISMATCH_RUN := signoff sim benches/long.toml modulator_dc stability_first stability_second \
                --corner tt --samples 30 -j 6 --out build/mismatch

# a bench that misses its row still leaves a table to record
crossings: netlist
	@echo "block benches and modulator_dc at $(CROSSINGS): about 30 minutes on 4 cores"
	-$(CROSSING_RUN)
	$(PYTHON) -m telemetry.record "Crossings of the specification's ranges" build/crossings doc/crossings.rst "make crossings"
	@echo "the model at 45 and 55 % clock duty at $(DUTY_CORNERS): about 15 minutes on 3 cores"
	-$(DUTY_RUN)
	$(PYTHON) -m telemetry.record "Model at the ends of the clock's duty range" build/crossings_model doc/crossings_model.rst "make crossings"

# modulator_dc at its own print step beside the same deck at 0.5 ns
STEP_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
STEP_BENCHES := modulator_dc modulator_dc_fine

deck-step: all
	@mkdir -p build/step
	sed 's/^\.tran 5n /.tran 0.5n /' benches/modulator_dc.sp > build/step/modulator_dc_fine.sp
	@grep -q '^\.tran 0\.5n ' build/step/modulator_dc_fine.sp || { echo "no .tran line to refine"; exit 1; }
	@echo "both decks at five corners and six mismatch samples: about 6 CPU hours with every leaf extracted"
	-signoff sim benches/long.toml $(STEP_BENCHES) --corner $(STEP_CORNERS) --samples 0 -j 3 --out build/step/corners
	-signoff sim benches/long.toml $(STEP_BENCHES) --corner tt --samples 6 -j 3 --out build/step/mismatch
	$(PYTHON) -m telemetry.step --list-incomplete build/step/corners build/step/mismatch doc/deck_step.rst "make deck-step"

mismatch: netlist
	@echo "30 mismatch samples of modulator_dc and both stability benches at tt: about 40 minutes on 6 cores"
	-$(MISMATCH_RUN)
	$(PYTHON) -m telemetry.record "Mismatch at the typical corner" build/mismatch doc/mismatch.rst "make mismatch"

# ------------------------------------------------------------------------------
# Decimator
# ------------------------------------------------------------------------------

DECIMATOR_RUN := build/decimator

decimator:
	@mkdir -p $(DECIMATOR_RUN)
	SIGNOFF_DIR=$(DECIMATOR_RUN)/bench $(PYTHON) -m telemetry.decimator bench
	SIGNOFF_DIR=$(DECIMATOR_RUN)/reset $(PYTHON) -m telemetry.decimator reset
	@echo "decimator_flow: the stock flow on sky130hd and both corners' timing, about 3 minutes on 2 cores"
	SIGNOFF_DIR=$(DECIMATOR_RUN)/flow $(PYTHON) -m telemetry.decimator flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

run-tt: all
	@echo "modulator_dc at tt: 320 periods of the transistor modulator at +0.4 V and -0.4 V, about 3 CPU minutes each"
	signoff sim signoff/modulator.toml modulator_dc --corner tt --samples 0

signoff: netlist
	signoff run signoff/modulator.toml

clean:
	rm -rf build
