PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := transfer power

.PHONY: all build deps layout main check test signoff cost crossings clean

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

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
build/gds/integrator.gds: layout/integrator.py circuits/integrator.sp circuits/ota.sp
	$(KLAYOUT) -r layout/integrator.py

doc/integrator_layout.png: layout/integrator_png.py build/gds/integrator.gds
	$(KLAYOUT) -r layout/integrator_png.py

layout: build/gds/integrator.gds doc/integrator_layout.png

build: deps build/rtl/sequencer.vvp build/gds/integrator.gds

# MAIN JOB
# The whole channel with its sequencer at the typical corner, with the integrator extracted. The
# self-test, the mismatch samples and the 44-frame sine are left to make check.
main: build
	@echo "Main job: $(MAIN_BENCHES) benches of the whole channel at tt, no mismatch samples, about six minutes"
	signoff sim signoff/erips.toml $(MAIN_BENCHES) --corner tt --samples 0
	cat build/signoff/erips.sim.$(subst $() $(),+,$(MAIN_BENCHES))/spec/table.md

# SIMULATION COST
# Four frames of the channel at rest at tt: time points, iterations and CPU a frame.
cost: build
	signoff sim runs/cost.toml cost --corner tt

# CROSSINGS
# Each block's bench away from the locked corners, once, outside CI.
CROSSINGS_JOBS ?= 2
crossings: build
	signoff run runs/crossings.toml -j $(CROSSINGS_JOBS)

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
