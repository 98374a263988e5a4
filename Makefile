PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := transfer power

.PHONY: all build deps layout flow main check test signoff cost crossings step-delay linearity spectrum clean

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

# SEQUENCER FLOW
# The stock OpenROAD flow from the RTL to the routed and timed block in build/flow, about three
# minutes, outside signoff.
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	$(PYTHON) -m erips.flow

$(FLOW_GDS): rtl/sequencer.sv $(wildcard flow/*) erips/flow.py
	$(PYTHON) -m erips.flow

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
build/gds/integrator.gds: layout/integrator.py circuits/integrator.sp circuits/ota.sp
	$(KLAYOUT) -r layout/integrator.py

doc/integrator_layout.png: layout/png.py build/gds/integrator.gds
	$(KLAYOUT) -rd gds=build/gds/integrator.gds -rd png=$@ -rd height=1000 -r layout/png.py

doc/sequencer_layout.png: layout/png.py $(FLOW_GDS)
	$(KLAYOUT) -rd gds=$(FLOW_GDS) -rd png=$@ -rd height=600 -r layout/png.py

layout: build/gds/integrator.gds doc/integrator_layout.png doc/sequencer_layout.png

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

# STEP DELAY
# The transfer bench at tt with the sense step moved from the switch driver's own edge, outside
# CI. Each run has its own copy of the project, so the bench-only patches of runs/ never touch
# this one. The unpatched copy carries the probe alone and is the reference for every edge. A
# figure that misses its row's limit stops the target as a failed run does.
STEP_SHIFTS := -3 0 3 10
STEP_DELAY_JOBS ?= 4
STEP_DELAY_DIR := build/step_delay
STEP_DELAY_RUNS := unpatched $(addprefix shift,$(STEP_SHIFTS))
STEP_DELAY_SIM := signoff sim signoff/erips.toml transfer --corner tt --samples 0 --out ../transfer

step-delay: build
	rm -rf $(STEP_DELAY_DIR)
	$(MAKE) -j $(STEP_DELAY_JOBS) $(STEP_DELAY_RUNS:%=$(STEP_DELAY_DIR)/%/done)
	$(PYTHON) -m erips.step_delay $(STEP_DELAY_DIR) $(STEP_SHIFTS)

.PRECIOUS: $(STEP_DELAY_DIR)/%/copied
$(STEP_DELAY_DIR)/%/copied:
	mkdir -p $(@D)/project/build
	git ls-files -z | rsync -a --from0 --files-from=- ./ $(@D)/project/
	cp -a build/rtl build/gds $(@D)/project/build/
	cd $(@D)/project && patch -p1 --batch --quiet < $(CURDIR)/runs/step_delay_probe.patch
	touch $@

$(STEP_DELAY_DIR)/unpatched/done: $(STEP_DELAY_DIR)/unpatched/copied
	cd $(@D)/project && $(STEP_DELAY_SIM) > ../sim.log 2>&1 || { tail -n 20 ../sim.log; exit 1; }
	touch $@

# The patch sets step_shift=0 on a line of its own, which is replaced here.
$(STEP_DELAY_DIR)/shift%/done: $(STEP_DELAY_DIR)/shift%/copied
	cd $(@D)/project && patch -p1 --batch --quiet < $(CURDIR)/runs/step_delay.patch
	sed -i 's/^\.param step_shift=0$$/.param step_shift=$*n/' $(@D)/project/circuits/switch_driver.sp
	test "$$(grep -c '^\.param step_shift=' $(@D)/project/circuits/switch_driver.sp)" = 1
	grep -qx '\.param step_shift=$*n' $(@D)/project/circuits/switch_driver.sp
	cd $(@D)/project && $(STEP_DELAY_SIM) > ../sim.log 2>&1 || { tail -n 20 ../sim.log; exit 1; }
	touch $@

# MODEL RECORDS
# The model's full linearity sweep at every corner and its 25 kHz spectrum at tt, outside CI. A
# failed run, or a missed gating row of runs/model.toml, stops the target.
linearity: build
	signoff sim runs/model.toml linearity --corner tt,ss_hot,ff_cold,ss_cold -j 2
	cat build/signoff/model.sim.linearity/spec/table.md

spectrum: build
	signoff sim runs/model.toml spectrum --corner tt
	cat build/signoff/model.sim.spectrum/spec/table.md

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
