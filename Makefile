SIGNOFF ?= signoff
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk

.PHONY: all sim check test clean

all: rtl

# whole filter at tt: frequency response and the two-tone function bench
sim: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt

check: rtl test
	$(SIGNOFF) run $(CONFIG)
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

test:
	python3 tests/run.py

clean:
	rm -rf build
