# ----------------------------------------------------------------------------
# flow.mk                stock OpenROAD flow of the test-mode logic
# ----------------------------------------------------------------------------

FLOW_RESULTS  := build/flow/results/ihp-sg13g2/tmode/base
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: flow flow-png

# ---- flow ------------------------------------------------------------------
# Synthesis to the routed design in build/flow, then slack at the slow and
# fast corners and the final route's violations.

flow:
	$(PYTHON) flow/run_flow.py

# ---- documents -------------------------------------------------------------
# The committed plot of the routed block, outside CI.

flow-png: flow
	$(LAYOUT_PYTHON) layout/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/tmode_layout.png 600 600
