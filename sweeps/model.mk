# ----------------------------------------------------------------------------
# model.mk    sweeps of the Verilog-A model at the three corners
# ----------------------------------------------------------------------------

# Included by the Makefile, which gives PYTHON, CONFIG, DRAWN, OSDI and the
# tool checks.

SWEEP_SCRIPTS := thd tuning temperature dc_strip noise band_edge response itune_pad
SWEEP_CARDS   ?= model/cards
SWEEP_RUN     ?= parameter cards
SWEEP_JOBS    ?= 3
MODEL_RUNS    := build/signoff/highpass.sim.model/spec/model
MODEL_NOISE   := $(foreach corner,tt slow fast,build/sweeps/noise_transistors_$(corner).txt)

.PHONY: sweeps plots sweep-parameters

# Model bench at the three corners. Each corner's block-bench parameters
# and the whole filter's noise on transistors are copied to build/sweeps.
define model_bench
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) model --samples 0 > build/sweeps/model_bench.log 2>&1 || \
		{ tail -n 20 build/sweeps/model_bench.log; exit 1; }
	@for corner in tt slow fast; do \
		cp $(MODEL_RUNS)/$$corner/model_parameters.spice build/sweeps/parameters_$$corner.spice && \
		cp $(MODEL_RUNS)/$$corner/filter_noise.txt build/sweeps/noise_transistors_$$corner.txt || exit 1; \
	done
endef

sweep-parameters: $(DRAWN) $(OSDI) | check-pdk check-signoff check-ngspice
	$(model_bench)

# the noise sweep plots the transistors beside the model; run once when missing
$(MODEL_NOISE) &: | $(DRAWN) $(OSDI) check-pdk check-signoff check-ngspice
	$(model_bench)

# One sweep after another, each with SWEEP_JOBS corners in parallel, so that
# at most that many ngspice processes run whatever -j make is given. Every
# sweep runs and records its table even after another one failed, and the
# plots are drawn from the tables at the end.
sweeps: $(OSDI) $(MODEL_NOISE) | check-ngspice check-python3
	@status=0; \
	for sweep in $(SWEEP_SCRIPTS); do \
		echo "sweep $$sweep"; \
		$(PYTHON) sweeps/$$sweep.py --parameters $(SWEEP_CARDS) --run "$(SWEEP_RUN)" \
			--jobs $(SWEEP_JOBS) || { echo "sweep $$sweep: failed"; status=1; }; \
	done; \
	$(PYTHON) sweeps/plots.py || status=1; \
	exit $$status

# from the recorded tables in doc/sweeps only
plots: | check-python3
	$(PYTHON) sweeps/plots.py
