# ----------------------------------------------------------------------------
# model.mk               model bench and its output resistance check
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG ?= signoff/kanboost.toml

.PHONY: model model-rout

# ---- model bench -----------------------------------------------------------
# The fit and the whole-macro comparison at typical, about 10 minutes.

model: netlists layouts
	signoff sim $(CONFIG) model --corner tt

# ---- output resistance at slow ---------------------------------------------
# The planted capacitor fault runs this instead of the whole model bench,
# which takes about 20 minutes at slow. It fits the output resistance on the
# extracted stage alone and holds it to the max of the model_rout row.

model-rout: netlists layouts
	signoff extract signoff/stage.toml stage --out build/model/extract --to build/model/extracted
	$(PYTHON) model/model_bench.py --rout-only slow --netlist build/model/extracted/stage.spice
