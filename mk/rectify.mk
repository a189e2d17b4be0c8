# R12, R17 and R22: DC shift of the closed channel under a continuous 2 mV tone, at fast and
# at slow with a 12.5 us step over at least five time constants of the feedback
# pseudo-resistor (0.6 s at fast, 0.9 s at slow)
.PHONY: rectify-long

RECTIFY_LONG_RUN = signoff sim $(CONFIG) rectify_long --corner $(1) --samples 0 --at t_end=$(2) \
	--out build/runs/rectify_long_$(1) > build/runs/rectify_long.$(1).txt 2>&1

rectify-long: layout
	mkdir -p build/runs doc/runs
	/usr/bin/time -f "%U" -o build/runs/rectify_long.fast.cpu $(call RECTIFY_LONG_RUN,fast,3.51) & \
	/usr/bin/time -f "%U" -o build/runs/rectify_long.slow.cpu $(call RECTIFY_LONG_RUN,slow,5.01) & \
	wait
	{ echo "closed channel, code 16, no mismatch, 2 mV peak-to-peak at 100 Hz from t = 0, 12.5 us step"; \
	  for corner in fast slow; do \
	    log=$$(ls build/runs/rectify_long_$$corner/spec/rectify_long/*/run.log); \
	    echo; echo "$$corner, CPU time $$(cat build/runs/rectify_long.$$corner.cpu) s on one core"; \
	    grep -E "^(still_mv|shift at|shift_long_mv)" $$log; done; \
	  echo; awk '/^shift_long_mv/ { count++; if ($$3 + 0 > 0.5) over++ } \
	    END { exit !(count == 2 && over == 0) }' build/runs/rectify_long_*/spec/rectify_long/*/run.log \
	  && echo "result: pass" || echo "result: fail"; } | tee doc/runs/rectify_long.txt
	grep -q "result: pass" doc/runs/rectify_long.txt
