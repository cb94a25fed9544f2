# ----------------------------------------------------------------------------
# Makefile    sign-off, tests and single benches of the high-pass filter
# ----------------------------------------------------------------------------

CONFIG  ?= signoff/highpass.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := tuning response dynamic ripple offset supply highpass loop startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES := tuning response dynamic loop startup supply highpass
CROSSINGS := fast_hot_low slow_cold_high ss_low_rc ff_high_rc

.PHONY: all signoff test model model-cards layout layout-png extract antenna crossings mismatch sweep-parameters results $(BENCHES)

all: test

# every configuration, whole; only SIGNOFF PASS is signed off, OPEN lists pending rows
signoff: layout model
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1; \
		cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

# the tests read the extracted core's nets and wiring, and run the model
test: extract model
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

model: build/model/highpass.osdi

# drawn macro and core, .mag files, highpass.gds, core.gds and highpass.lef
# in build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/highpass.tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	@grep -E '^(capacitors|tuning|core|input_mirror|output_mirror|bias_tree|highpass):' build/layout/magic.log
	$${PYTHON_EXE:-python3} layout/cell_gds.py build/layout/highpass.gds core build/layout/core.gds
	test -s build/layout/core.gds
	test -s build/layout/highpass.gds
	test -s build/layout/highpass.lef

# flat extracted macro and core, build/extracted/highpass.spice and core.spice
extract: layout
	signoff extract $(CONFIG) highpass core

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py build/layout/highpass.gds doc/highpass_layout.png

# Magic's antenna check on the macro and on the core; fails on any
# violation and on a check that did not run to its end
ANTENNA_CELLS := highpass core

antenna: layout
	rm -rf build/antenna
	mkdir -p build/antenna
	cp build/layout/*.mag build/antenna/
	cd build/antenna && ANTENNA_CELLS="$(ANTENNA_CELLS)" magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/antenna.tcl \
		< /dev/null > antenna.log 2>&1 || { tail -n 40 antenna.log; exit 1; }
	$(PYTHON) -m leapfrog.antenna build/antenna/antenna.log $(ANTENNA_CELLS)

build/model/highpass.osdi: model/highpass.va
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in the documents
# ----------------------------------------------------------------------------

# shortest bench of each block at the crossings of the ranges; one worker a
# bench, since runs of one bench share their folder
crossings: layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		( for corner in $(CROSSINGS); do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
				> build/crossings/$$bench-$$corner.log 2>&1; \
			echo "$$bench $$corner: exit $$?"; \
		done ) & \
	done; wait
	@cat build/crossings/*.log | grep -E '^(row|[a-z]+ [a-z_]+:)'

# fixed-seed mismatch of the offset and the cutoffs at slow and fast
mismatch: layout
	@mkdir -p build/mismatch
	@for corner in slow fast; do \
		for bench in offset tuning; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 \
				> build/mismatch/$$bench-$$corner.log 2>&1; \
			echo "$$bench $$corner: exit $$?"; \
		done; \
	done
	@cat build/mismatch/*.log | grep -E 'mismatch|^row'

# model parameters of each corner from the model bench's block testbenches,
# with the transistors' noise spectrum beside them
MODEL_RUNS := build/signoff/highpass.sim.model/spec/model

sweep-parameters: layout model
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) model --samples 0 > build/sweeps/model_bench.log 2>&1 || \
		{ tail -n 20 build/sweeps/model_bench.log; exit 1; }
	@for corner in tt slow fast; do \
		cp $(MODEL_RUNS)/$$corner/model_parameters.spice build/sweeps/parameters_$$corner.spice && \
		cp $(MODEL_RUNS)/$$corner/filter_noise.txt build/sweeps/noise_transistors_$$corner.txt || exit 1; \
	done

# parameter cards of the model at tt, slow and fast, written by the model
# bench and committed in model/cards; the model's defaults follow the tt card
model-cards: layout model
	@mkdir -p build
	signoff sim $(CONFIG) model --samples 0 > build/model-cards.log 2>&1 || \
		{ tail -n 20 build/model-cards.log; exit 1; }
	$(PYTHON) -m leapfrog.cards $(MODEL_RUNS)
	$(MAKE) model

include sweeps/model.mk
include sweeps/transistors.mk

# results table of the datasheet from the last whole sign-off run
results:
	$(PYTHON) doc/results.py

# one bench at one corner while designing
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
