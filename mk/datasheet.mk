# Datasheet plots

RUN ?= $(BUILD)/signoff/chargepump
PLOTS_DIR := doc/plots

.PHONY: datasheet-plots

# Plot a finished sign-off run, so this target is kept out of all
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) $(PLOTS_DIR)
