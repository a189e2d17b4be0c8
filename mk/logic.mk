# Search logic and channel model: d_cosim library, benches and tests
# Needs Icarus Verilog 13 (iverilog, vvp), Verilator 5 with a C++ compiler, and
# ngspice 45 with XSPICE and its vlnggen script. Run from the project root.

LOGIC_RTL    := rtl/orpec_trim.sv rtl/orpec_trim_cosim.sv
LOGIC_LIB    := build/orpec_trim_cosim.so
LOGIC_WORK   := build/logic
LOGIC_MODEL  := rtl/orpec_model.sv
LOGIC_PARAMS := tests/model/typical.params
LOGIC_CASES  := 1000
LOGIC_SEED   := 1
IVERILOG     := iverilog -g2012 -Wall -Wno-timescale

# The signoff command bench runs in its own folder
LOGIC_RUN := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(LOGIC_WORK))

# The model solves its ramp exactly at every input event and at every strobe, so its
# refresh step changes no decision. A 5 us step keeps the bench to seconds.
LOGIC_MODEL_ARGS := +model_params=$(LOGIC_PARAMS) +model_step_ns=5000

.PHONY: build logic-test logic-tb logic-cosim logic-clean model-test logic-bench logic-bench-check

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
logic-test: logic-tb logic-cosim model-test logic-bench-check

logic-tb:
	mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_WORK)/orpec_trim_tb.vvp \
		rtl/orpec_trim.sv tests/logic/orpec_trim_tb.sv
	vvp -n $(LOGIC_WORK)/orpec_trim_tb.vvp

logic-cosim: $(LOGIC_LIB)
	ngspice -n -b tests/logic/cosim_smoke.sp

# Model's known answers at its default step and at 5 us
model-test:
	mkdir -p $(LOGIC_WORK)
	$(IVERILOG) -o $(LOGIC_WORK)/orpec_model_tb.vvp $(LOGIC_MODEL) tests/model/orpec_model_tb.sv
	vvp -n $(LOGIC_WORK)/orpec_model_tb.vvp +model_params=tests/cases/model_known.params
	vvp -n $(LOGIC_WORK)/orpec_model_tb.vvp +model_params=tests/cases/model_known.params \
		+model_step_ns=5000

# Self-checking bench and reset test, the command of the signoff bench logic. Failures are
# printed as figures, and only a run that could not finish exits with an error.
logic-bench:
	mkdir -p $(LOGIC_RUN)
	$(IVERILOG) -o $(LOGIC_RUN)/orpec_search_tb.vvp rtl/orpec_trim.sv $(LOGIC_MODEL) \
		tests/logic/orpec_search_tb.sv
	$(IVERILOG) -o $(LOGIC_RUN)/orpec_reset_tb.vvp rtl/orpec_trim.sv $(LOGIC_MODEL) \
		tests/logic/orpec_reset_tb.sv
	vvp -n $(LOGIC_RUN)/orpec_search_tb.vvp $(LOGIC_MODEL_ARGS) +cases=$(LOGIC_CASES) \
		+seed=$(LOGIC_SEED) > $(LOGIC_RUN)/orpec_search_tb.log; \
		status=$$?; cat $(LOGIC_RUN)/orpec_search_tb.log; test $$status -eq 0
	vvp -n $(LOGIC_RUN)/orpec_reset_tb.vvp $(LOGIC_MODEL_ARGS) > $(LOGIC_RUN)/orpec_reset_tb.log; \
		status=$$?; cat $(LOGIC_RUN)/orpec_reset_tb.log; test $$status -eq 0
	grep -q '^bench_failures = [0-9][0-9]*$$' $(LOGIC_RUN)/orpec_search_tb.log
	grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' $(LOGIC_RUN)/orpec_reset_tb.log

logic-bench-check: logic-bench
	grep -qx 'bench_failures = 0' $(LOGIC_RUN)/orpec_search_tb.log
	grep -qx 'reset_unknown_outputs = 0' $(LOGIC_RUN)/orpec_reset_tb.log

logic-clean:
	rm -rf $(LOGIC_WORK) $(LOGIC_LIB)
