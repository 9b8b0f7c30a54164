PDK_ROOT    ?= /opt/pdk
PYTHON      ?= /usr/bin/python3
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

INTEGRATORS := integ_a1 integ_a2 integ_b1 integ_b2
LAYOUT_GDS  := $(INTEGRATORS:%=build/gds/%.gds)

.PHONY: layout layout-picture
layout: $(LAYOUT_GDS)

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

# the picture in doc/ is generated and committed
layout-picture: $(LAYOUT_GDS)
	$(PYTHON) layout/picture.py doc/integrators_layout.png $(LAYOUT_GDS)
