SIGNOFF ?= signoff
PYTHON  ?= /usr/bin/python3
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk

.PHONY: all sim check test clean hold refresh-periods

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

# long records quoted in the design notes, not run by CI
RECORDS := records/essgmf_records.toml

# 2 ms QFG hold of one integrator, refresh on and off
hold: rtl
	$(SIGNOFF) sim $(RECORDS) hold --corner fast_hot --at refresh=0,1 --out build/hold-fast_hot
	$(SIGNOFF) sim $(RECORDS) hold --corner slow_cold --at refresh=0,1 --out build/hold-slow_cold

# whole filter over three refresh periods at fast_hot
refresh-periods: rtl
	$(SIGNOFF) sim $(RECORDS) refresh_periods --corner fast_hot --out build/refresh-periods

test:
	$(PYTHON) tests/run.py

clean:
	rm -rf build
