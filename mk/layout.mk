# Core layout: Magic from the kit's device generators, then a picture from KLayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_WORK)/core.gds

$(LAYOUT_WORK)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_WORK)
	cd $(LAYOUT_WORK) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) > magic.log 2>&1 < /dev/null; \
		status=$$?; grep -i "error" magic.log | grep -v "^DRC" ; test $$status -eq 0 && test -s core.gds

# Picture for the documents, committed
layout-picture: $(LAYOUT_WORK)/core.gds
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_WORK)/core.gds -rd png=doc/core_layout.png -rd width=1400
