# each block's shortest bench at the crossings of the corner ranges (benches/crossings.toml), two
# runs at a time, into build/crossings; the table goes to doc/crossings.md (generated)
.PHONY: crossings crossings-table

crossings: layout hd-cells
	$(PYTHON) benches/crossings.py

# the table again from the last run, without simulating
crossings-table:
	$(PYTHON) benches/crossings.py --table-only
