# Charge-pump macro build

BUILD := build

# Python from the virtual environment of tools/setup.sh, also for signoff's
# bench scripts, which call python3
VENV := $(CURDIR)/$(BUILD)/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3

.PHONY: all clean
all:

include mk/*.mk

clean:
	find $(BUILD) -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +

.PHONY: test signoff
test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/chargepump.toml
