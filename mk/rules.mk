# Project's own measure of LU.b and wide-metal spacing on the drawn core
PYTHON_EXE ?= /opt/eda/bin/python
CORE_GDS := build/layout/core.gds

.PHONY: rules

rules: $(CORE_GDS)
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS)
