# ----------------------------------------------------------------------------
# transistors.mk    transistor sweeps at the sign-off corners
# ----------------------------------------------------------------------------

TRANSISTOR_CONFIG  := sweeps/transistors.toml
TRANSISTOR_CORNERS := tt slow fast
TRANSISTOR_RUNS    := build/transistor-sweeps
TRANSISTOR_LANES   := input_dc compliance ripple_sweep,band_edge_transistors

.PHONY: transistor-sweeps

# Three lanes run at once, each bench one corner at a time, because a run of
# a bench clears the folders of its other corners. Each run folder is copied
# out before the next corner starts.
transistor-sweeps: $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice check-python3
	@mkdir -p $(TRANSISTOR_RUNS)
	@for lane in $(TRANSISTOR_LANES); do \
		( for bench in $$(echo $$lane | tr , ' '); do \
			for corner in $(TRANSISTOR_CORNERS); do \
				rm -rf $(TRANSISTOR_RUNS)/$$bench/$$corner; \
				mkdir -p $(TRANSISTOR_RUNS)/$$bench; \
				/usr/bin/time -f "%U %S %e" -o $(TRANSISTOR_RUNS)/$$bench-$$corner.time \
					signoff sim $(TRANSISTOR_CONFIG) $$bench --corner $$corner --samples 0 \
					> $(TRANSISTOR_RUNS)/$$bench-$$corner.log 2>&1; \
				status=$$?; \
				echo "exit $$status" >> $(TRANSISTOR_RUNS)/$$bench-$$corner.log; \
				folder=build/signoff/highpass.sim.$$bench/spec/$$bench/$$corner; \
				if [ -d $$folder ]; then cp -r $$folder $(TRANSISTOR_RUNS)/$$bench/$$corner; fi; \
				echo "$$bench $$corner: exit $$status"; \
			done; \
		done ) & \
	done; wait
	$(PYTHON) sweeps/transistors.py tables
