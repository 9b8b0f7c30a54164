SIGNOFF ?= signoff
PYTHON  ?= /usr/bin/python3
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk
include layout/layout.mk

.PHONY: all sim check test clean

all: rtl

# whole filter at tt: frequency response and the two-tone function bench
sim: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# signoff run, whole, on every configuration in signoff/ (the limits files are
# included by them); the pending list is printed whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl layout test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

test:
	$(PYTHON) tests/run.py

clean:
	rm -rf build
