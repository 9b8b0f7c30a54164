SIGNOFF ?= signoff
PYTHON  ?= /usr/bin/python3
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk

.PHONY: all sim check test clean crossings mismatch100

all: rtl

# whole filter at tt: frequency response and the two-tone function bench
sim: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# signoff run, whole, on every configuration in signoff/ (the limits files are
# included by them); the pending list is printed whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

test:
	$(PYTHON) tests/run.py

# CROSSINGS
# each block's shortest bench once at every crossing of crossings/crossings.toml;
# outside CI, figures recorded in doc/crossings.md
CROSSINGS       := slow_cold fast_hot_low slow_fastrc_cold slow_fastrc_hot fast_slowrc_cold fast_slowrc_hot
CROSSING_BENCHES := gm_cell cmfb qfg ac wake pd

crossings: rtl
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$$corner-$$bench || status=1; \
	done; done; exit $$status

# MISMATCH, 100 SAMPLES
# the benches of the mismatch rows with 100 fixed seeds; outside CI, figures
# recorded in doc/mismatch.md
mismatch100: rtl
	@status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 100 \
	    --out build/mismatch100/offset-$$corner || status=1; \
	  $(SIGNOFF) sim $(CONFIG) qfg --corner $$corner --samples 100 --at t_edge=50p --at t_skew=-1n \
	    --out build/mismatch100/qfg-$$corner || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) cmfb --corner fast_hot --samples 100 \
	  --out build/mismatch100/cmfb-fast_hot || status=1; \
	exit $$status

clean:
	rm -rf build
