SIGNOFF ?= signoff
PYTHON  ?= /usr/bin/python3
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk

.PHONY: all sim check test clean

all: rtl

# whole filter at tt: frequency response and the two-tone function bench
sim: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# the pending list is printed whatever the verdict
check: rtl test
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

test:
	$(PYTHON) tests/run.py

clean:
	rm -rf build
