# Makefile fragment (the project's Makefile includes it): the logic through the kit's stock
# OpenROAD flow and the routed generator's phase gaps at ff_cold (flow/run.py; work in build/flow).
.PHONY: flow flow-clean
flow: hd-cells
	python3 flow/run.py

flow-clean:
	rm -rf build/flow

# The decimator pair through the same flow, then its routed netlist replayed against the RTL
# bench's trace (flow/cic.py; work in build/cic_flow).
.PHONY: cic-flow cic-flow-clean
cic-flow:
	python3 flow/cic.py

cic-flow-clean:
	rm -rf build/cic_flow
