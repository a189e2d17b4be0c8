# Ten-second ECG record through the search logic and the real-number model (Icarus)
ECG_WORK := build/ecg
ECG_RECORD := tests/cases/ecg_record.txt
ECG_PARAMS := tests/model/typical.params
ECG_RUN := vvp -n $(ECG_WORK)/ecg_tb.vvp +model_params=$(ECG_PARAMS) +model_step_ns=10000 \
	+record=$(ECG_RECORD) +wave=$(ECG_WORK)/ecg_wave.txt

.PHONY: ecg ecg-record

# The committed record, regenerated; the tests check that it has not changed
ecg-record:
	python3 scripts/ecg_record.py

# The model refreshes out on every input change, so its 10 us step costs no accuracy here.
# The testbench holds each input level for 10 us (+substeps=100), which adds about 0.03 mV to
# the peak error on the R upstroke. With +substeps=1000 the run took 133 s instead of 20 s and
# the peak error fell from 0.115 to 0.083 mV.
ecg:
	mkdir -p $(ECG_WORK) doc/runs
	iverilog -g2012 -Wall -Wno-timescale -o $(ECG_WORK)/ecg_tb.vvp \
		rtl/orpec_trim.sv rtl/orpec_model.sv tests/model_ecg/ecg_tb.sv
	/usr/bin/time -f "%e" -o $(ECG_WORK)/seconds $(ECG_RUN) > $(ECG_WORK)/ecg_tb.log
	! grep -qiE "fatal|error" $(ECG_WORK)/ecg_tb.log
	python3 scripts/ecg_record.py compare $(ECG_WORK)/ecg_wave.txt $(ECG_PARAMS) > $(ECG_WORK)/compare.txt
	{ echo "ECG record through orpec_trim and orpec_model, from the real-number model"; \
	  echo "command: make ecg ($(ECG_RUN))"; \
	  echo "files: $(ECG_RECORD), $(ECG_PARAMS)"; \
	  echo "Icarus run time: $$(cat $(ECG_WORK)/seconds) s"; \
	  echo "errors are out - vcm against the ideal band-passed record, after the first 2 s"; \
	  cat $(ECG_WORK)/compare.txt; } | tee doc/runs/ecg.txt
