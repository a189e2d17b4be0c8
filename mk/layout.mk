# Drawn blocks: one Magic script a block in layout/, then pictures from KLayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_GDS := $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_WORK)/$(block).gds)

.PHONY: layout layout-picture

layout: $(LAYOUT_GDS)

# One work folder a block, so blocks can be drawn in parallel. Each script writes
# BLOCK.gds into its folder.
$(LAYOUT_WORK)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_WORK)/$*
	rm -f $@
	cd $(LAYOUT_WORK)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	@# Magic reports a script error and still exits with 0
	@! grep -B2 -A2 "^Error" $(LAYOUT_WORK)/$*/magic.log
	mv $(LAYOUT_WORK)/$*/$*.gds $@
	test -s $@

# Stand-in for signoff's lvs on the feedback block, which reads no isolbox in a schematic:
# netgen on the drawing script's netlist, Magic's extraction with the drawn isolboxes added
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

.PHONY: feedback-lvs

feedback-lvs: $(LAYOUT_WORK)/feedback.gds
	netgen -batch lvs "$(LAYOUT_WORK)/feedback/feedback_lvs.spice feedback" "circuits/feedback.spice feedback" \
		$(NETGEN_SETUP) $(LAYOUT_WORK)/feedback/lvs.out > $(LAYOUT_WORK)/feedback/netgen.log 2>&1
	@grep -q "Circuits match uniquely" $(LAYOUT_WORK)/feedback/lvs.out \
		|| { echo "feedback layout does not match its schematic"; exit 1; }
	@echo "feedback: circuits match uniquely"

# Pictures for the documents, committed: each block, and the channel's blocks side by side
$(LAYOUT_WORK)/blocks.gds: $(LAYOUT_GDS) layout/assemble.py
	klayout -zz -r layout/assemble.py -rd blocks="core feedback bias latch" -rd out=$@

layout-picture: $(LAYOUT_GDS) $(LAYOUT_WORK)/blocks.gds
	for block in $(LAYOUT_BLOCKS) blocks; do \
		klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_WORK)/$$block.gds \
			-rd png=doc/$${block}_layout.png -rd width=900 || exit 1; done
