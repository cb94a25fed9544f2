# ----------------------------------------------------------------------------
# transistors.mk    transistor sweeps at the sign-off corners
# ----------------------------------------------------------------------------

PYTHON         ?= python3
SWEEP_CONFIG   := benches/sweeps.toml
SWEEP_CORNERS  := tt slow fast
SWEEP_RUNS     := build/transistor-sweeps
SWEEP_LANES    := input_dc compliance ripple_sweep,band_edge

.PHONY: transistor-sweeps transistor-plots

# Three lanes run at once, each bench one corner at a time, because a run of
# a bench clears the folders of its other corners. Each run folder is copied
# out before the next corner starts.
transistor-sweeps: layout
	@mkdir -p $(SWEEP_RUNS)
	@for lane in $(SWEEP_LANES); do \
		( for bench in $$(echo $$lane | tr , ' '); do \
			for corner in $(SWEEP_CORNERS); do \
				rm -rf $(SWEEP_RUNS)/$$bench/$$corner; \
				mkdir -p $(SWEEP_RUNS)/$$bench; \
				/usr/bin/time -f "%U %S %e" -o $(SWEEP_RUNS)/$$bench-$$corner.time \
					signoff sim $(SWEEP_CONFIG) $$bench --corner $$corner --samples 0 \
					> $(SWEEP_RUNS)/$$bench-$$corner.log 2>&1; \
				status=$$?; \
				echo "exit $$status" >> $(SWEEP_RUNS)/$$bench-$$corner.log; \
				folder=build/signoff/highpass.sim.$$bench/spec/$$bench/$$corner; \
				if [ -d $$folder ]; then cp -r $$folder $(SWEEP_RUNS)/$$bench/$$corner; fi; \
				echo "$$bench $$corner: exit $$status"; \
			done; \
		done ) & \
	done; wait
	$(PYTHON) benches/sweeps.py tables

transistor-plots:
	$(PYTHON) benches/sweeps.py plot
