# Macro locked in a 625 MHz loop at every corner, run outside CI

.PHONY: closed-loop

# Run the three corners side by side and write the record, failures too
closed-loop: all
	$(PYTHON) -m model closed-loop-record --out $(BUILD)/closed_loop --record doc/closed_loop.rst
