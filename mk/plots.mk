# Datasheet plots in doc/plots, drawn from the folders of sign-off runs
# PLOT_RUNS is searched in order for each bench and corner, so a folder of
# 'signoff sim' runs can go ahead of the last full run. The layout pictures
# in doc/ are left to layout-png.

PLOT_RUNS ?= build/signoff/shoal_front
PLOTS ?=

.PHONY: plots

plots: setup
	$(PYTHON) scripts/plots.py $(PLOTS) $(addprefix --run ,$(PLOT_RUNS)) --out doc/plots
