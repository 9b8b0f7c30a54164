PDK_ROOT    ?= /opt/pdk
PYTHON      ?= /usr/bin/python3
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

INTEGRATORS := integ_a1 integ_a2 integ_b1 integ_b2
LAYOUT_GDS  := $(INTEGRATORS:%=build/gds/%.gds)

SIM_NETLISTS := $(INTEGRATORS:%=build/sim/%.spice)

.PHONY: layout layout-picture extract
layout: $(LAYOUT_GDS)

# the filter's benches simulate each integrator from the sign-off's extraction with
# its shorted end dummies dropped (drop_shorted.py), which costs them a quarter
# less CPU time; the integrators' own sign-off simulates the whole extraction
extract: $(SIM_NETLISTS)

# One script draws every integrator, named by INTEGRATOR. Magic stops at a
# prompt after an error in the script, so it reads /dev/null and the rule
# checks that the GDS was written. Magic writes the rppd without EXTBlock,
# which extblock.py adds.
build/gds/%.gds: layout/integrator.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	INTEGRATOR=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "layout: $@ was not written"; exit 1; }
	$(PYTHON) layout/extblock.py $@

build/sim/%.spice: build/gds/%.gds signoff/%.toml layout/drop_shorted.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/sim/$*.log 2>&1 || { tail -20 build/sim/$*.log; exit 1; }
	$(PYTHON) layout/drop_shorted.py build/extracted/$*.spice $@

# the picture in doc/ is generated and committed
layout-picture: $(LAYOUT_GDS)
	$(PYTHON) layout/picture.py doc/integrators_layout.png $(LAYOUT_GDS)
