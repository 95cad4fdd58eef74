# Stock OpenROAD flow on the conversion logic, work under build/flow

PYTHON ?= python3

.PHONY: flow
flow:
	$(PYTHON) flow/run.py
