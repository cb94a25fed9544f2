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

# what every bench simulates: the drawn macro and the compiled model
DRAWN    := build/layout/highpass.gds
OSDI     := build/model/highpass.osdi
PACKAGES := build/requirements.stamp
TOOLS    := ngspice openvaf magic signoff python3

.PHONY: all help signoff test model model-cards layout layout-png extract antenna crossings mismatch results \
	$(BENCHES) check-pdk $(addprefix check-,$(TOOLS))

all: test

help:
	@echo "make signoff            signoff run on every configuration in signoff/, a verdict line each"
	@echo "make test               Python tests, after the macro is drawn and extracted"
	@echo "make layout             draw the macro and the core into build/layout"
	@echo "make extract            flat extracted netlists of the macro and the core"
	@echo "make layout-png         picture of the macro in doc/highpass_layout.png"
	@echo "make model              compile the Verilog-A model into build/model"
	@echo "make model-cards        model bench at the three corners, its cards into model/cards"
	@echo "make antenna            Magic's antenna check on the macro and the core"
	@echo "make BENCH              one bench at CORNER (default tt), BENCH one of:"
	@echo "                        $(BENCHES)"
	@echo "make crossings          shortest bench of each block at the crossings of the ranges"
	@echo "make mismatch           offset and tuning benches with 30 samples at slow and fast"
	@echo "make results            datasheet's results table from the last make signoff"
	@echo "make sweep-parameters   model bench at the three corners, its parameters and the"
	@echo "                        transistors' noise copied to build/sweeps"
	@echo "make sweeps             model sweeps on the cards in SWEEP_CARDS (model/cards), then plots"
	@echo "make plots              datasheet's curves from the tables in doc/sweeps"
	@echo "make transistor-sweeps  ripple, compliance, input DC and band edge on transistors"
	@echo "make datasheet-runs     power-down, sequencing, full scale, input range and reference"
	@echo "                        runs on transistors, and their tables in doc/sweeps"

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# Each target names the tools that it runs, so that a missing one stops
# make with a plain message before any tool starts.
$(addprefix check-,$(TOOLS)): check-%:
	@command -v $* > /dev/null || { echo "make: $* is not on PATH, and this target runs it" >&2; exit 1; }

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "make: PDK_ROOT is $(PDK_ROOT), which holds no sky130A" >&2; exit 1; }

$(PACKAGES): requirements.txt | check-python3
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

# every configuration, whole; only SIGNOFF PASS is signed off, OPEN lists pending rows
signoff: layout model $(PACKAGES) | check-pdk check-signoff check-ngspice
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1; \
		verdict=$$(tail -n 1 $$log); \
		echo "$$config: $${verdict:-no verdict} (log in $$log)"; \
		echo "$$verdict" | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

# the tests read the extracted core's nets and wiring, and run the model
test: extract $(OSDI) $(PACKAGES)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

model: $(OSDI)

# drawn macro and core, .mag files, highpass.gds, core.gds and highpass.lef
# in build/layout
define draw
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
endef

layout: | check-pdk check-magic check-python3
	$(draw)

# drawn for the bench targets only when missing or older than its scripts
$(DRAWN): $(wildcard layout/*.tcl) layout/cell_gds.py | check-pdk check-magic check-python3
	$(draw)

# flat extracted macro and core, build/extracted/highpass.spice and core.spice
extract: layout | check-signoff
	signoff extract $(CONFIG) highpass core

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py build/layout/highpass.gds doc/highpass_layout.png

# Magic's antenna check on the macro and on the core; fails on any
# violation and on a check that did not run to its end
ANTENNA_CELLS := highpass core

antenna: layout | check-pdk check-magic check-python3
	rm -rf build/antenna
	mkdir -p build/antenna
	cp build/layout/*.mag build/antenna/
	cd build/antenna && ANTENNA_CELLS="$(ANTENNA_CELLS)" magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/antenna.tcl \
		< /dev/null > antenna.log 2>&1 || { tail -n 40 antenna.log; exit 1; }
	$(PYTHON) -m leapfrog.antenna build/antenna/antenna.log $(ANTENNA_CELLS)

$(OSDI): model/highpass.va | check-openvaf
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in the documents
# ----------------------------------------------------------------------------

# shortest bench of each block at the crossings of the ranges; one worker a
# bench, since runs of one bench share their folder
crossings: $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice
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
mismatch: $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice
	@mkdir -p build/mismatch
	@for corner in slow fast; do \
		for bench in offset tuning; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 \
				> build/mismatch/$$bench-$$corner.log 2>&1; \
			echo "$$bench $$corner: exit $$?"; \
		done; \
	done
	@cat build/mismatch/*.log | grep -E 'mismatch|^row'

include sweeps/model.mk
include sweeps/transistors.mk
include sweeps/datasheet.mk

# Parameter cards of the model at tt, slow and fast, written by the model
# bench and committed in model/cards; the model's defaults follow the tt
# card, so the model is compiled again. The bench's card-drift row misses
# whenever the committed cards are out of date, which is when this runs, so
# its verdict is not read here; the cards are taken only from corners whose
# bench ran to its figures.
model-cards: $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice check-openvaf
	@mkdir -p build/sweeps
	-signoff sim $(CONFIG) model --samples 0 > build/sweeps/model_bench.log 2>&1
	$(PYTHON) -m leapfrog.cards $(MODEL_RUNS)
	@for corner in tt slow fast; do \
		cp $(MODEL_RUNS)/$$corner/filter_noise.txt build/sweeps/noise_transistors_$$corner.txt || exit 1; \
	done
	$(MAKE) model

# results table of the datasheet from the last whole sign-off run
results: | check-python3
	$(PYTHON) doc/results.py

# one bench at one corner while designing
$(BENCHES): $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice
	signoff sim $(CONFIG) $@ --corner $(CORNER)
