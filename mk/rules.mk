# Project's own measure of LU.b and wide-metal spacing on every drawn block
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: rules

rules: $(LAYOUT_GDS)
	@for gds in $(LAYOUT_GDS); do \
		echo "rules.py $$gds"; $(PYTHON_EXE) layout/rules.py $$gds || exit 1; done
