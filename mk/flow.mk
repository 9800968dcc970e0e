# CONTROL LOGIC FLOW

.PHONY: flow

# Every call starts the stock flow afresh in build/flow.
flow:
	$(PYTHON) scripts/ctrl_flow.py
