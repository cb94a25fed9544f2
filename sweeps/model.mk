# ----------------------------------------------------------------------------
# model.mk    sweeps of the Verilog-A model at the block-bench corners
# ----------------------------------------------------------------------------

# Included by the Makefile, which gives PYTHON, the compiled model and the
# sweep-parameters step that copies each corner's parameters to build/sweeps.

SWEEP_SCRIPTS := thd tuning temperature dc_strip noise band_edge response

.PHONY: sweeps plots

# One sweep after another, each with its three corners in parallel, so that
# at most three ngspice processes run whatever -j make is given. Every sweep
# runs and records its table even after another one failed.
sweeps: build/model/highpass.osdi sweep-parameters
	@status=0; \
	for sweep in $(SWEEP_SCRIPTS); do \
		echo "sweep $$sweep"; \
		$(PYTHON) sweeps/$$sweep.py || { echo "sweep $$sweep: failed"; status=1; }; \
	done; \
	exit $$status

# from the recorded tables in doc/sweeps only
plots:
	$(PYTHON) sweeps/plots.py
