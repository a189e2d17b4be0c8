# Search logic through the stock OpenROAD flow, one job, results in build/flow
.PHONY: flow

flow:
	flow/run.sh
