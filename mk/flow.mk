# control logic through the stock OpenROAD flow ($FLOW_HOME): slack at slow and fast, violations

FLOW_PY ?= python3

.PHONY: flow

flow:
	$(FLOW_PY) flow/run.py
