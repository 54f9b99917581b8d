# sequencer flow

.PHONY: flow

# thresh_seq to GDS on sky130hd in build/flow, with its sign-off figures
flow:
	python3 flow/run_flow.py
