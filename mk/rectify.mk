# R12 and R17: DC shift of the closed channel at fast under a continuous 2 mV tone
.PHONY: rectify-long

RECTIFY_LONG := build/signoff/orpecgamp.sim.rectify_long/spec/rectify_long/fast

rectify-long:
	mkdir -p build/runs doc/runs
	/usr/bin/time -f "%U" -o build/runs/rectify_long.cpu \
		signoff sim $(CONFIG) rectify_long --corner fast > build/runs/rectify_long.txt
	grep -oE "shift_long_mv=[0-9.eE+-]+" build/runs/rectify_long.txt | cut -d= -f2 > build/runs/rectify_long.mv
	{ echo "closed channel at fast, code 16, 2 mV peak-to-peak at 100 Hz from t = 0 for 3.5 s"; \
	  echo "CPU time: $$(cat build/runs/rectify_long.cpu) s on one core, budget 10 min"; \
	  grep -E "^(still_mv|shift at)" $(RECTIFY_LONG)/run.log; \
	  echo "shift_long_mv = $$(cat build/runs/rectify_long.mv), limit 0.5"; \
	  awk 'NR == 1 { value = $$1 } END { exit !(NR == 1 && value != "" && value + 0 <= 0.5) }' build/runs/rectify_long.mv \
	  && echo "result: pass" || echo "result: fail"; } | tee doc/runs/rectify_long.txt
	grep -q "result: pass" doc/runs/rectify_long.txt
