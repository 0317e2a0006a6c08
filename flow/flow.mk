# Makefile fragment (the project's Makefile includes it): the logic through the kit's stock
# OpenROAD flow and the routed generator's phase gaps at ff_cold (flow/run.py; work in build/flow).
.PHONY: flow flow-clean
flow:
	python3 flow/run.py

flow-clean:
	rm -rf build/flow
