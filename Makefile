PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl trim unit test plots clean

all: rtl

rtl: build/rtl/silgam_trim

build/rtl/silgam_trim: rtl/silgam_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

trim: rtl
	signoff sim signoff/silgam.toml trim --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	set -e; for config in $(CONFIGS); do signoff run $$config; done

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
