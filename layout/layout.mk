PDK_ROOT   ?= /opt/pdk
PYTHON     ?= /usr/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_GDS := build/gds/integ_a2.gds

.PHONY: layout layout-picture
layout: $(LAYOUT_GDS)

# Magic stops at a prompt after an error in the script, so it reads
# /dev/null and the rule checks that the GDS was written. Magic writes the
# rppd without EXTBlock, which extblock.py adds.
$(LAYOUT_GDS): layout/integ_a2.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ_a2.tcl < /dev/null > build/gds/integ_a2.log 2>&1
	@test -s $@ || { tail -20 build/gds/integ_a2.log; echo "layout: $@ was not written"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# the picture in doc/ is generated and committed
layout-picture: $(LAYOUT_GDS)
	$(PYTHON) layout/picture.py $(LAYOUT_GDS) doc/integ_a2_layout.png
