PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CELLS_DRAWN := stage1_core stage2_core bias_dac
PACKAGES := numpy scikit-rf pytest matplotlib klayout
CROSSINGS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow,typical_res_fast_cap_slow,typical_res_slow_cap_fast
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout pex rules trim unit test plots crossings clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

rtl: build/rtl/silgam_trim

build/rtl/silgam_trim: rtl/silgam_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: setup
	for cell in $(CELLS_DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# magic's extraction of the dac with its mos fingers joined, which the benches of silgam.toml simulate
pex: layout
	rm -f build/pex/bias_dac.spice
	signoff extract layout/magic.toml bias_dac
	$(PYTHON) layout/merge_fingers.py build/extracted/bias_dac.spice build/pex/bias_dac.spice

# measured on the drawn cells and printed; signoff's drc judges the same rules
rules: layout
	$(PYTHON) layout/measure_rules.py $(CELLS_DRAWN:%=build/gds/%.gds)

trim: rtl
	signoff sim signoff/silgam.toml trim --corner tt --samples 0

unit: setup
	$(PYTHON) -m pytest -q tests

test: rtl unit rules pex
	set -e; for config in $(CONFIGS); do signoff run $$config; done

plots: setup layout
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/stage_png.py build/gds/stage1_core.gds doc/layout_stage1_core.png
	$(PYTHON) layout/stage_png.py build/gds/stage2_core.gds doc/layout_stage2_core.png
	$(LAYOUT_PYTHON) layout/bias_dac_png.py

# the block benches once at each crossing, outside ci
# a missed row is a result to record, so signoff's exit 1 passes, but a run that gave no
# value fails the target; offset takes two mismatch samples because its rows judge nothing else
crossings: rtl
	mkdir -p build/crossings
	signoff sim crossings/silgam_crossings.toml stages sweep ends startup noise tester trim \
		--corner $(CROSSINGS) --samples 0 --out build/crossings/blocks > build/crossings/blocks.log; \
		status=$$?; cat build/crossings/blocks.log; [ $$status -le 1 ]
	! grep -q 'not measured' build/crossings/blocks.log
	signoff sim crossings/silgam_crossings.toml offset \
		--corner $(CROSSINGS) --samples 2 --out build/crossings/offset > build/crossings/offset.log; \
		status=$$?; cat build/crossings/offset.log; [ $$status -le 1 ]
	! grep -q 'not measured' build/crossings/offset.log

# model-level records outside ci, from the model bench's fit at each corner; a missed row
# still leaves a fit to read, so signoff's exit 1 passes, and a corner without one fails the script
.PHONY: model-yield model-curves

model-yield model-curves:
	mkdir -p build
	signoff sim signoff/silgam.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 1 \
		--out build/model_records > build/model_records.log; \
		status=$$?; cat build/model_records.log; [ $$status -le 1 ]
	$(PYTHON) benches/model_records.py $(@:model-%=%)

clean:
	rm -rf build
