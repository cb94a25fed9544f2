# ----------------------------------------------------------------------------
# Makefile    sign-off, tests and single benches of the high-pass filter
# ----------------------------------------------------------------------------

CONFIG  ?= signoff/highpass.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := tuning response dynamic ripple offset supply highpass loop startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test model $(BENCHES)

all: test

# every configuration, whole; only SIGNOFF PASS is signed off, OPEN lists pending rows
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1; \
		cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

model: build/model/highpass.osdi

build/model/highpass.osdi: model/highpass.va
	@mkdir -p build/model
	openvaf $< -o $@

# one bench at one corner while designing
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
