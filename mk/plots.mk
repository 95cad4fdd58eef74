# Datasheet plots, committed under doc/ with their generators; each runs its own simulations

PYTHON ?= python3

.PHONY: plots
plots: all layout doc/copier_layout.png doc/stage_p_layout.png
	$(PYTHON) scripts/plot_conversion.py
	$(PYTHON) scripts/plot_model.py
