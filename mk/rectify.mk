# R12, R17 and R22: DC shift of the closed channel under a continuous 2 mV tone, at fast and
# at slow with a 12.5 us step over at least five time constants of the feedback
# pseudo-resistor (0.5 s at fast, 0.9 s at slow). The runs with and without the tone go in
# parallel, four cores in all.
.PHONY: rectify-long

RECTIFY_LONG_RUN = signoff sim $(CONFIG) rectify_long --corner $(1) --samples 0 --at t_end=$(2) \
	--at tone=$(3) --out build/runs/rectify_long_$(1)_$(3) > build/runs/rectify_long.$(1)_$(3).txt 2>&1
RECTIFY_LONG_TIMED = /usr/bin/time -f "%U" -o build/runs/rectify_long.$(1)_$(3).cpu $(call RECTIFY_LONG_RUN,$(1),$(2),$(3))
RECTIFY_LONG_LOG = $$(ls build/runs/rectify_long_$(1)_$(2)/spec/rectify_long/*/run.log)

rectify-long: layout
	mkdir -p build/runs doc/runs
	rm -rf build/runs/rectify_long_*
	$(call RECTIFY_LONG_TIMED,fast,3.51,1) & $(call RECTIFY_LONG_TIMED,fast,3.51,0) & \
	$(call RECTIFY_LONG_TIMED,slow,5.01,1) & $(call RECTIFY_LONG_TIMED,slow,5.01,0) & \
	wait
	{ echo "closed channel, code 16, no mismatch, 2 mV peak-to-peak at 100 Hz from t = 0, 12.5 us step,"; \
	  echo "against the same run without the tone"; \
	  status=0; for corner in fast slow; do \
	    echo; echo "$$corner, CPU time $$(tail -n 1 build/runs/rectify_long.$${corner}_1.cpu) s with the tone" \
	      "and $$(tail -n 1 build/runs/rectify_long.$${corner}_0.cpu) s without, one core each"; \
	    python3 scripts/rectify_long.py $(call RECTIFY_LONG_LOG,$${corner},1) $(call RECTIFY_LONG_LOG,$${corner},0) \
	      || status=1; done; \
	  echo; [ $$status -eq 0 ] && echo "result: pass" || echo "result: fail"; } | tee doc/runs/rectify_long.txt
	grep -q "result: pass" doc/runs/rectify_long.txt
