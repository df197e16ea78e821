# ----------------------------------------------------------------------------
# logic.mk               test-mode logic benches, lint and co-simulation
# ----------------------------------------------------------------------------

.PHONY: logic-bench logic-lint logic-vvp

# ---- benches ---------------------------------------------------------------

logic-bench:
	$(PYTHON) tb/run_logic.py

# ---- lint ------------------------------------------------------------------

logic-lint:
	verilator --lint-only -Wall rtl/tmode.sv
	yosys -q -p "read_slang rtl/tmode.sv; synth -top tmode; check -assert"

# ---- co-simulation ---------------------------------------------------------
# ngspice's d_cosim loads this image with simulation="ivlng".

logic-vvp: build/logic/tmode.vvp

build/logic/tmode.vvp: rtl/tmode.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s tmode -o $@ $<
