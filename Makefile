# ----------------------------------------------------------------------------
# Makefile               netlists, benches and tests of kanboost
# ----------------------------------------------------------------------------

export PDK      := ihp-sg13g2
PYTHON          ?= python3
CONFIG          := signoff/kanboost.toml
BLOCK_CONFIGS   := signoff/stage.toml signoff/dbl.toml
CELLS           := ckdrv softstart dbl stage divider comp
XSCHEMRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS        := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layouts cosim test pytest signoff startup stage-stress datasheet-plots crossings clean

all: netlists layouts cosim

include layout/layout.mk layout/rules.mk rtl/logic.mk flow/flow.mk model/model.mk

# ---- netlists --------------------------------------------------------------
# xschem exits 1 with no netlist when HOME has no .xschem folder.

netlists: $(NETLISTS) $(CELLS:%=build/netlist/%.sub.spice) build/save/macro.spice

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@

# The block benches include a cell on its own, with its subcircuit cards made
# live.
build/netlist/%.sub.spice: build/netlist/%.spice
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $< > $@

# Every net of the macro's MOS devices, saved for the stress measurement.
build/save/macro.spice: $(NETLISTS) netlist/kanboost.spice netlist/det.spice benches/stress.py
	@mkdir -p build/save
	$(PYTHON) benches/stress.py --save-cards --top xmacro $(NETLISTS:%=--netlist %) \
	    --netlist netlist/kanboost.spice --netlist netlist/det.spice \
	    --instance "xmacro clk en vref vout trip vdd 0 kanboost" > $@

# ---- logic in the macro runs ----------------------------------------------
# The start-up bench runs tmode in Icarus through ngspice's d_cosim.

cosim: logic-vvp

# ---- layouts ---------------------------------------------------------------

layouts: layout-stage layout-dbl

# ---- tests -----------------------------------------------------------------
# Every configuration runs, and the target fails after the last if any failed.

test: netlists layouts cosim pytest logic-lint rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layouts cosim
	@status=0; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ---- main job --------------------------------------------------------------

# The plot is written even when a row misses, and the target then fails.
startup: netlists layouts cosim
	@status=0; signoff sim $(CONFIG) startup --corner tt || status=$$?; \
	$(PYTHON) benches/plot_startup.py build/signoff/kanboost.sim.startup doc/startup_tt.png || status=1; \
	exit $$status

stage-stress: netlists
	$(PYTHON) benches/stage_stress.py

# ---- datasheet plots -------------------------------------------------------
# From the spec folder of a whole sign-off run, outside CI.

datasheet-plots:
	$(PYTHON) benches/plot_datasheet.py build/signoff/kanboost/spec --out doc

# ---- crossings -------------------------------------------------------------
# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI.

crossings: netlists layouts
	signoff extract signoff/stage.toml stage
	signoff extract signoff/dbl.toml dbl
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
