# ----------------------------------------------------------------------------
# datasheet.mk    transistor runs of the datasheet's pin and power sections
# ----------------------------------------------------------------------------

PYTHON            ?= python3
DATASHEET_CONFIG  := sweeps/datasheet.toml
DATASHEET_CORNERS := tt slow fast
DATASHEET_RUNS    := build/datasheet
DATASHEET_IREF_TT := iref=8e-8,9e-8,1e-7,1.1e-7,1.2e-7
DATASHEET_IREF    := iref=8e-8,1e-7,1.2e-7

.PHONY: datasheet-runs datasheet-tables

# Two lanes run at once, each run on one core, so that at most two ngspice
# processes run. Every run has its own folder, so a corner never clears
# another's, and every run is recorded even after another one failed.
datasheet-runs: build/layout/highpass.gds build/model/highpass.osdi
	@mkdir -p $(DATASHEET_RUNS)
	@run() { \
		name=$$1; corner=$$2; shift 2; \
		/usr/bin/time -f "%U %S %e" -o $(DATASHEET_RUNS)/$$name.time \
			signoff sim -j 1 $(DATASHEET_CONFIG) "$$@" --corner $$corner --samples 0 \
			--out $(DATASHEET_RUNS)/$$name > $(DATASHEET_RUNS)/$$name.log 2>&1; \
		status=$$?; \
		echo "exit $$status" >> $(DATASHEET_RUNS)/$$name.log; \
		echo "$$name: exit $$status, wall $$(cut -d' ' -f3 $(DATASHEET_RUNS)/$$name.time) s"; \
	}; \
	( for bench in power_down sequencing; do \
		for corner in $(DATASHEET_CORNERS); do run $$bench-$$corner $$corner $$bench; done; \
	done; \
	for corner in slow fast; do \
		run reference-$$corner $$corner tuning response full_scale --at $(DATASHEET_IREF); \
	done ) & \
	( for bench in full_scale input_range; do \
		for corner in $(DATASHEET_CORNERS); do run $$bench-$$corner $$corner $$bench; done; \
	done; \
	run reference-tt tt tuning response full_scale --at $(DATASHEET_IREF_TT) ) & \
	wait
	$(PYTHON) sweeps/datasheet.py tables
	$(PYTHON) sweeps/datasheet.py plot

# tables and the sequencing plot from the recorded run folders only
datasheet-tables:
	$(PYTHON) sweeps/datasheet.py tables
	$(PYTHON) sweeps/datasheet.py plot
