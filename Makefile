# --------------------------------------------------------------------------
# Makefile
# Build, simulate and sign off the receiver channel
# --------------------------------------------------------------------------

SHELL       := /bin/bash
PYTHON      ?= python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS     := tt ss_cold ss_hot ff_cold
EXTRACTED   := build/extracted/biquad_merged.spice

export PDK := ihp-sg13g2

.PHONY: all rtl logic flow tables typical corners walk-mismatch walk-width large-echo crossed layout model model-records datasheet test unit signoff clean

all: rtl

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

rtl: build/rtl/rearm_ctrl.vvp

build/rtl/rearm_ctrl.vvp: rtl/rearm_ctrl.sv tb/rearm_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s rearm_ctrl_cosim -o $@ $^

# Self-checking bench and reset test in Icarus, as signoff runs them
logic:
	tb/run_logic.sh logic
	tb/run_logic.sh reset

# Stock ORFS flow of rearm_ctrl, in build/flow, and its picture for doc/flow.md
flow:
	flow/flow.sh
	$(PYTHON) flow/picture.py build/flow doc/flow_layout.png

# --------------------------------------------------------------------------
# Sizing tables
# --------------------------------------------------------------------------

tables:
	$(PYTHON) tables/sweep.py

# --------------------------------------------------------------------------
# Whole channel
# --------------------------------------------------------------------------

WALK_RUNS := build/signoff/bazxing.sim.walk/spec/walk

# signoff sim exits non-zero on a missed row; the table is printed all the same, and
# fails only when the bench gave no figures.
typical: rtl $(EXTRACTED)
	-signoff sim signoff/bazxing.toml walk --corner tt
	@$(PYTHON) -m meas.report typical $(WALK_RUNS)/tt/post.log

corners: rtl $(EXTRACTED)
	@mkdir -p build/corners
	for corner in $(CORNERS); do \
	    signoff sim signoff/bazxing.toml walk --corner $$corner; \
	    mkdir -p build/corners/$$corner; \
	    cp $(WALK_RUNS)/$$corner/post.log build/corners/$$corner/ 2>/dev/null || true; \
	done
	$(PYTHON) -m meas.report corners $(foreach c,$(CORNERS),build/corners/$(c)/post.log) > doc/corners.md
	@cat doc/corners.md

# --------------------------------------------------------------------------
# Channel model
# --------------------------------------------------------------------------

# Block runs at tt, the fit of model/bazxing.va and its walk against the
# transistors. The stretch row to 50 mA is missed, so the exit status of
# signoff sim is not used and a missing table fails instead.
MODEL_RUN := build/model/spec/model/tt

model: rtl $(EXTRACTED)
	-signoff sim signoff/bazxing.toml model --corner tt --out build/model
	@test -f $(MODEL_RUN)/model_walk.md || { echo "make model: the model bench wrote no table" >&2; exit 1; }
	@cat $(MODEL_RUN)/params.txt
	@cat $(MODEL_RUN)/model_walk.md

# Walk of the fitted model for 2, 2.5 and 3 ns echoes up to 50 mA
model-records: $(MODEL_RUN)/params.model
	$(PYTHON) model/bench.py records $(MODEL_RUN) build/model_records > doc/model_records.md
	@cat doc/model_records.md

$(MODEL_RUN)/params.model:
	$(MAKE) model

# --------------------------------------------------------------------------
# Datasheet
# --------------------------------------------------------------------------

# RUN_COMMIT names the commit that made build/signoff. Left empty, the generator
# takes HEAD and stops if the run's inputs differ from the tree.
RUN_COMMIT ?=

# A failed sign-off still leaves a whole run, so its exit status is left to the
# generator, which refuses a partial run or a missing file.
datasheet:
	@if [ ! -f build/signoff/bazxing/report.json ]; then \
	    $(MAKE) signoff || echo "make signoff: exit status $$?, the run is judged by the generator"; \
	fi
	$(PYTHON) -m meas.datasheet build/signoff/bazxing build/signoff/biquad $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

# --------------------------------------------------------------------------
# Drawn biquad
# --------------------------------------------------------------------------

# The channel benches take the extracted biquad once signoff/bazxing.toml gives
# it a layout key, and the schematic until then.
# Walk with ten mismatch seeds at every corner, about 7,400 CPU seconds, so it
# runs outside CI and its record is doc/walk_mismatch.md.
walk-mismatch: rtl $(EXTRACTED)
	@mkdir -p build/walk_mismatch
	for corner in $(CORNERS); do \
	    signoff sim signoff/bazxing.toml walk --corner $$corner --samples 10 \
	        --out build/walk_mismatch/$$corner > build/walk_mismatch/$$corner.log 2>&1; \
	    echo "signoff sim walk at $$corner --samples 10: exit $$?"; \
	done
	$(PYTHON) -m meas.report mismatch $(foreach c,$(CORNERS),build/walk_mismatch/$(c)) > doc/walk_mismatch.md
	@cat doc/walk_mismatch.md

# Walk with 2 ns and 3 ns echoes at tt and ss_hot, outside CI, recorded in
# doc/walk_width.md. The sigma of each FWHM is FWHM / 2.3548.
walk-width: rtl $(EXTRACTED)
	@mkdir -p build/walk_width
	for sigma in 0.8493n 1.2740n; do \
	    signoff sim signoff/bazxing.toml walk --corner tt,ss_hot --at sigma=$$sigma -j 2 \
	        --out build/walk_width/$$sigma > build/walk_width/$$sigma.log 2>&1; \
	    echo "signoff sim walk at sigma $$sigma: exit $$?"; \
	done
	$(PYTHON) -m meas.report widths --commit=$$(git rev-parse --short HEAD) build/walk_width/0.8493n build/walk_width/1.2740n > doc/walk_width.md
	@cat doc/walk_width.md

# Echoes of 50 mA and 200 mA at tt, outside CI, recorded in doc/large_echo.md
large-echo: rtl $(EXTRACTED)
	-signoff sim benches/blocks.toml large_echo --corner tt --out build/large_echo
	@test -f build/large_echo/spec/large_echo/tt/post.log || { echo "make large-echo: the bench wrote no figures" >&2; exit 1; }
	@cat build/large_echo/spec/large_echo/tt/post.log

# Crossed corners, outside CI, recorded in doc/crossed_corners.md
CROSSED       := ff_hot_low ss_passive_fast ff_passive_slow
CROSSED_BENCH := function frontend ac stab startup arming walk arming_late

crossed: rtl $(EXTRACTED)
	@mkdir -p build/crossed
	for corner in $(CROSSED); do for bench in $(CROSSED_BENCH); do echo "$$bench $$corner"; done; done | \
	    xargs -P 6 -n 2 sh -c 'signoff sim benches/crossed.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossed/$$0.$$1 > build/crossed/$$0.$$1.log 2>&1; echo "signoff sim $$0 at $$1: exit $$?"'

layout: rtl build/biquad.gds $(EXTRACTED)
	signoff run signoff/biquad.toml
	signoff run signoff/bazxing.toml

build/biquad.gds: layout/biquad.py layout/pcell.py
	$(PYTHON) layout/biquad.py

# Magic's netlist, one instance a finger, goes to its own folder, and the
# merge gives the netlist that both configurations simulate.
$(EXTRACTED): build/biquad.gds layout/merge.py layout/extract.toml cells/biquad.spice
	signoff extract layout/extract.toml biquad --to build/extracted/magic
	$(PYTHON) layout/merge.py build/extracted/magic/biquad.spice $@

doc/biquad_layout.png: build/biquad.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl build/biquad.gds $(EXTRACTED)
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
