# orpecgamp
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/orpecgamp.toml

.PHONY: all test startup own-tests signoff clean startup-codes startup-ramp headroom gate-current crossings

all: build

include mk/logic.mk
include mk/layout.mk
include mk/rules.mk
include mk/rectify.mk
include mk/flow.mk
include mk/ecg.mk
include mk/plots.mk

# Whole-channel power-up at typical: chosen code, offset before and after trim, gain
startup: build
	signoff sim $(CONFIG) startup --corner typical --samples 0

own-tests: logic-test
	python3 -m unittest discover -s tests/scripts -v

# signoff run on every configuration
signoff: build layout
	@echo "open items in signoff/pending:"; cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done

test: build layout own-tests rules feedback-lvs signoff

clean: logic-clean
	rm -rf build spec

# Recorded runs of the design review, results kept in doc/runs/
RUNS := build/signoff/orpecgamp.sim.startup/spec/startup

# R2: the same code from an operating point at code 00000 and at 11111
startup-codes: build
	mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) startup --corner typical --samples 0 > build/runs/startup_00000.txt
	cp $(RUNS)/typical/run.log build/runs/startup_00000.log
	signoff sim $(CONFIG) startup --corner typical --samples 0 --at init_code_level=1 > build/runs/startup_11111.txt
	cp $(RUNS)/typical_init_code_level_1.0/run.log build/runs/startup_11111.log
	{ echo "startup at typical from an operating point at code 00000, then at 11111"; \
	  python3 scripts/same_code.py build/runs/startup_00000.log build/runs/startup_11111.log \
	  && echo "result: pass" || echo "result: fail"; } | tee doc/runs/startup_codes.txt
	grep -q "result: pass" doc/runs/startup_codes.txt

# R5: supply ramp from 0 V with xp and xm at 0 V, fast corner
startup-ramp: build
	mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) startup --corner fast --samples 0 --at ramp=1 > build/runs/startup_ramp.txt
	{ echo "startup at fast from a 20 us supply ramp, every node from 0 V"; \
	  grep -E "^row" build/runs/startup_ramp.txt; \
	  grep -oE " (code|dc_error_mv|offset_before_mv|gain_db)=[^ ,]*" build/runs/startup_ramp.txt; \
	  ! grep -qE "^row .*(missed|not measured)" build/runs/startup_ramp.txt \
	  && echo "result: pass" || echo "result: fail"; } | tee doc/runs/startup_ramp.txt
	grep -q "result: pass" doc/runs/startup_ramp.txt

# R6 and R11: saturation margins at slow, codes 0, 16 and 31, out = vcm +- 0.1 V
headroom: build
	mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) headroom --corner slow --schematic > build/runs/headroom.txt
	{ echo "OTA at slow, 1.08 V, 0 C, inputs at vcm = 0.38 V"; \
	  grep -E "^code " build/signoff/orpecgamp.sim.headroom/spec/headroom/slow/run.log; } | tee doc/runs/headroom.txt
	test $$(grep -c "^code " doc/runs/headroom.txt) -eq 9

# R1: gate current of one input device at fast, on the schematic
gate-current:
	mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) gate_current --corner fast --schematic > build/runs/gate_current.txt
	{ echo "core at its channel operating point at fast, 1.32 V, 70 C, code 16"; \
	  grep -oE "ig_input_pa=[^ ,]*" build/runs/gate_current.txt; } | tee doc/runs/gate_current.txt
	grep -q "ig_input_pa=" doc/runs/gate_current.txt

# Crossings of the ranges, each block's shortest bench once without mismatch. The
# feedback block's rows are stated at fast, where the pseudo-resistors are lowest, so
# feedback_pr runs at the fast crossings alone.
SLOW_CROSSINGS := slow_cold_high slow_hot_low slow_best_passives
FAST_CROSSINGS := fast_hot_low fast_worst_passives
CROSSING_BENCHES := ac noise thd supply trim loop latch_decide startup

crossings: build layout
	mkdir -p build/runs/crossings doc/runs
	rm -f build/runs/crossings/*.txt
	for corner in $(SLOW_CROSSINGS) $(FAST_CROSSINGS); do \
		benches="$(CROSSING_BENCHES)"; \
		case " $(FAST_CROSSINGS) " in *" $$corner "*) benches="$$benches feedback_pr";; esac; \
		( for bench in $$benches; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/runs/crossings/$$corner \
				> build/runs/crossings/$$corner.$$bench.txt 2>&1; done ) & \
	done; wait
	{ echo "each bench once at each crossing, without mismatch, with the extracted core"; \
	  for corner in $(SLOW_CROSSINGS) $(FAST_CROSSINGS); do echo; echo "$$corner"; \
	    grep -hE "^row " build/runs/crossings/$$corner.*.txt; done; \
	  echo; ! grep -qE "^row .*(missed|not measured)" build/runs/crossings/*.txt \
	  && echo "result: pass" || echo "result: fail"; } | tee doc/runs/crossings.txt
	grep -q "result: pass" doc/runs/crossings.txt
