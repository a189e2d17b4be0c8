# Search logic: d_cosim library and tests
# Needs Icarus Verilog 12 or later (iverilog, vvp), Verilator 5 with a C++ compiler, and
# ngspice 45 with XSPICE and its vlnggen script. Run from the project root.

LOGIC_RTL  := rtl/orpec_trim.sv rtl/orpec_trim_cosim.sv
LOGIC_LIB  := build/orpec_trim_cosim.so
LOGIC_WORK := build/logic

.PHONY: build logic-test logic-tb logic-cosim logic-clean

build: $(LOGIC_LIB)

# vlnggen names its library after a .v source, so with .sv sources it writes ".so". It also
# exits with 0 after a failed compile, so we test for that file before renaming it.
$(LOGIC_LIB): $(LOGIC_RTL)
	rm -rf $(LOGIC_WORK)/vlnggen
	mkdir -p $(LOGIC_WORK)/vlnggen
	cd $(LOGIC_WORK)/vlnggen && ngspice -n vlnggen -- -Wall --top-module orpec_trim_cosim \
		$(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1; \
		test -f .so || { cat vlnggen.log; exit 1; }
	mv $(LOGIC_WORK)/vlnggen/.so $@

# Tests
logic-test: logic-tb logic-cosim

logic-tb:
	mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_WORK)/orpec_trim_tb.vvp \
		rtl/orpec_trim.sv tests/logic/orpec_trim_tb.sv
	vvp -n $(LOGIC_WORK)/orpec_trim_tb.vvp

logic-cosim: $(LOGIC_LIB)
	ngspice -n -b tests/logic/cosim_smoke.sp

logic-clean:
	rm -rf $(LOGIC_WORK) $(LOGIC_LIB)
