# Logic bench of adc_ctrl: cocotb against the model, and the Icarus reset test

PYTHON ?= python3

.PHONY: logic-bench
logic-bench:
	$(PYTHON) scripts/logic_bench.py
