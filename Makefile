PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CELLS_DRAWN := stage1_core stage2_core
PACKAGES := numpy scikit-rf pytest matplotlib klayout
CROSSING_BENCHES := stages sweep ends drift trim
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout rules trim unit test plots crossings gain-table clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

rtl: build/rtl/silgam_trim

build/rtl/silgam_trim: rtl/silgam_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: setup
	for cell in $(CELLS_DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# measured on the drawn cells and printed; signoff's drc judges the same rules
rules: layout
	$(PYTHON) layout/measure_rules.py $(CELLS_DRAWN:%=build/gds/%.gds)

trim: rtl layout
	signoff sim signoff/silgam.toml trim --corner tt --samples 0

unit: setup
	$(PYTHON) -m pytest -q tests

test: rtl unit rules
	set -e; for config in $(CONFIGS); do signoff run $$config; done

plots: setup layout
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/stage_png.py build/gds/stage1_core.gds doc/layout_stage1_core.png
	$(PYTHON) layout/stage_png.py build/gds/stage2_core.gds doc/layout_stage2_core.png

# every point of the operating range, outside ci: each process corner with its own passives at
# each temperature and supply, and the passive crossings; a missed row is a result to record, so
# signoff's exit 1 passes, but a run that gave no value fails the target
crossings: rtl layout
	mkdir -p build/crossings
	$(PYTHON) crossings/make_crossings.py > build/crossings/corners.txt
	signoff sim crossings/silgam_crossings.toml $(CROSSING_BENCHES) --corner $$(cat build/crossings/corners.txt) \
		--samples 0 --out build/crossings/blocks > build/crossings/blocks.log; \
		status=$$?; cat build/crossings/blocks.log; [ $$status -le 1 ]
	! grep -q 'not measured' build/crossings/blocks.log

# the table of each stage's gain against its bias current over the operating range, and the law
# that the dac's table sets, outside ci
gain-table: setup
	mkdir -p build
	$(PYTHON) tools/gain_table.py measure build/gain_table --out build/gain_table.json --jobs $(JOBS)
	$(PYTHON) tools/gain_table.py report build/gain_table.json > doc/gain_table.md
	cat doc/gain_table.md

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
