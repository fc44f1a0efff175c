# Core layout

LAYOUT_BUILD := $(BUILD)/gds
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot
all: layout

# Draw the core from the kit's PCells
layout: $(LAYOUT_BUILD)/cp_core.gds

$(LAYOUT_BUILD)/cp_core.gds: layout/cp_core.py
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/cp_core.py -rd out=$@

# Plot it for the documents
layout-plot: doc/cp_core_layout.png

doc/cp_core_layout.png: $(LAYOUT_BUILD)/cp_core.gds doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $< $@
