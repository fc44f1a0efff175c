# Sequencer reset bench and layout flow

.PHONY: seq-reset seq-flow

# Run the reset testbench
seq-reset:
	$(PYTHON) tb/run_seq_reset.py --build $(BUILD)/seq

# Run the stock flow and time both corners
seq-flow:
	$(PYTHON) flow/run_flow.py --work $(BUILD)/flow
