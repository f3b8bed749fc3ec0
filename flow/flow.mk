# Calibration logic bench and hardening

.PHONY: flow logic-bench

# Stock OpenROAD flow, work folder in build/flow
flow:
	bash flow/harden.sh

# Cocotb bench and reset test, work folder in build/logic_bench
logic-bench: setup
	$(PYTHON) bench/logic/run.py
