# Output DC in normal mode against the settle state, where the dc_error row reads it
.PHONY: normal-dc

normal-dc: layout
	mkdir -p build/runs doc/runs
	for corner in typical slow fast; do \
		signoff sim $(CONFIG) normal_dc --corner $$corner --samples 0 \
			--out build/runs/normal_dc_$$corner > build/runs/normal_dc.$$corner.txt 2>&1 & \
	done; wait
	for corner in typical slow fast; do \
		grep -hE "^normal_dc $$corner:" build/runs/normal_dc.$$corner.txt \
		|| echo "normal_dc $$corner: no figure"; done > build/runs/normal_dc.lines
	{ echo "normal_dc at code 16, no mismatch, extracted core: output DC in normal mode"; \
	  echo "(normal_dc_mv) and in the settle state at the same code (settle_dc_mv)"; \
	  cat build/runs/normal_dc.lines; \
	  ! grep -q "no figure" build/runs/normal_dc.lines \
	  && echo "result: recorded" || echo "result: fail"; } | tee doc/runs/normal_dc.txt
	grep -q "result: recorded" doc/runs/normal_dc.txt
