# Datasheet plots and results table

RUN ?= $(BUILD)/signoff/chargepump
CORE_RUN ?= $(BUILD)/signoff/cp_core
RUN_LABEL ?= the sign-off run in $(RUN)
PLOTS_DIR := doc/plots

.PHONY: datasheet-plots datasheet-table

# Plot a finished sign-off run, so these targets are kept out of all
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) $(PLOTS_DIR)

# Tabulate every row of both configurations
datasheet-table:
	$(PYTHON) doc/results_table.py --run $(RUN) signoff/chargepump.toml \
		--run $(CORE_RUN) signoff/cp_core.toml --label "$(RUN_LABEL)"
