PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := transfer sine selftest power

.PHONY: all build deps main check test signoff clean

all: main

# SET-UP
build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

deps: build/deps.stamp

# LOGIC
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build: deps build/rtl/sequencer.vvp

# MAIN JOB
# The whole channel with its sequencer at the typical corner, schematic.
main: build
	signoff sim signoff/erips.toml $(MAIN_BENCHES) --corner tt
	cat build/signoff/erips.sim.$(subst $() $(),+,$(MAIN_BENCHES))/spec/table.md

# CHECKS
test: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: build test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
