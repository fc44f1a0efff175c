# Model records over the whole output range

MODEL_STEP_MV ?= 5

.PHONY: model-records
model-records:
	$(PYTHON) -m model records --out $(BUILD)/model --step-mv $(MODEL_STEP_MV)
