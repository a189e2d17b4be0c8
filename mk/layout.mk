# Core layout: Magic from the kit's device generators, then a picture from KLayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_WORK)/core.gds

$(LAYOUT_WORK)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_WORK)
	rm -f $@
	cd $(LAYOUT_WORK) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) > magic.log 2>&1 < /dev/null
	@# Magic reports a script error and still exits with 0
	@! grep -B2 -A2 "^Error" $(LAYOUT_WORK)/magic.log
	test -s $@

# Picture for the documents, committed
layout-picture: $(LAYOUT_WORK)/core.gds
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_WORK)/core.gds -rd png=doc/core_layout.png -rd width=1400
