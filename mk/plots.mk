# Datasheet plots in doc/plots, from plot decks (doc/plots/plots.toml) and the ECG run
# matplotlib is not on the machine image, so it is installed from PyPI into a venv under
# build/ (python3 -m venv, then pip install matplotlib); only scripts/plots.py imports it.
PLOTS_WORK := build/plots
PLOTS_VENV := build/venv
PLOTS_CONFIG := doc/plots/plots.toml
PLOT_RUNS := plot_ac_typical plot_ac_slow plot_ac_fast plot_noise_typical plot_trim_typical \
	plot_startup_typical

.PHONY: plots plot-runs

$(PLOTS_VENV)/bin/python:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib

# One bench at one corner at a time. Each run's output says which netlists it used.
plot-runs: build layout
	signoff validate $(PLOTS_CONFIG)
	mkdir -p $(PLOTS_WORK)
	for run in $(PLOT_RUNS); do \
		bench=$${run%_*}; corner=$${run##*_}; rm -f $(PLOTS_WORK)/$$run.txt; \
		signoff sim $(PLOTS_CONFIG) $$bench --corner $$corner --out $(PLOTS_WORK)/$$run \
			> $(PLOTS_WORK)/$$run.txt 2>&1 || { cat $(PLOTS_WORK)/$$run.txt; exit 1; }; \
		test -s $(PLOTS_WORK)/$$run/spec/$$bench/$$corner/$$bench.data || exit 1; \
	done

plots: plot-runs ecg $(PLOTS_VENV)/bin/python
	$(PLOTS_VENV)/bin/python scripts/plots.py $(PLOTS_WORK) doc/plots
