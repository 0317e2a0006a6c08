# bafresonator_sdm: build, design runs and checks. `make check` is the test command of the README
# and of CI; `make demo` runs the main job; `make help` lists the targets.
PYTHON ?= python3
# the kit tools' Python, which has the klayout module (set on this machine; this is its path)
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
# the configurations whose benches `make sim` runs, searched in this order
SIM_CONFIGS = signoff/sdm.toml signoff/int1.toml benches/design.toml benches/long.toml benches/crossings.toml benches/demo.toml

.PHONY: all help setup check test hd-cells layout layout-png signoff pending demo sim sim-bench sine-long crosstalk design budget cases datasheet clean

# the real-number model (target model: build/model/model_tb), the logic's benches and its flow
include model/model.mk
include logic/logic.mk
include flow/flow.mk
include benches/crossings.mk

all: check

help:
	@echo "make setup         Python packages the scripts and tests import (under a minute)"
	@echo "make demo          the I/Q pair and one channel converting on transistors at tt: three DC"
	@echo "                   inputs, 128 decisions each, beside the model (about 10 minutes, 3 cores)"
	@echo "make check         the README's test command: unit tests, pending list, layout, model and"
	@echo "                   signoff run on every configuration in signoff/ (see README for its time)"
	@echo "make test          unit tests of the scripts, the model and the logic (about 1 minute)"
	@echo "make sim BENCH=b   one bench at CORNER (default tt) from whichever configuration lists it:"
	@echo "                   $(SIM_CONFIGS)"
	@echo "make sine-long     the 4096-decision sine record at tt beside the model (about 3 hours)"
	@echo "make crosstalk     the I/Q pair at tt, a tone on I and DC on Q: the tone's line in Q (about 1 hour)"
	@echo "make design        ron, phases and ota2_dc at the four corners (about 10 minutes)"
	@echo "make crossings     each block's shortest bench at the crossings, doc/crossings.md (about 7 minutes)"
	@echo "make layout        the drawn core's GDS into build/gds (seconds); layout-png its pictures"
	@echo "make model         the real-number model's binary (about 15 seconds)"
	@echo "make flow          the logic through the stock OpenROAD flow (about 5 minutes)"
	@echo "make cic-bench     the decimator pair's Verilator bench and Icarus reset test (about 15 seconds)"
	@echo "make cic-flow      the decimator pair through the stock OpenROAD flow, its routed netlist"
	@echo "                   replayed against the RTL and its power at tt (about 3 minutes)"
	@echo "make budget        the error budget, doc/budget.md (about 6 minutes on 5 cores)"
	@echo "make datasheet RUN=\"...\" XTALK_RUN=\"...\"   doc/datasheet.md from the last whole signoff"
	@echo "                   run and the last make crosstalk (seconds)"
	@echo "make hd-cells      build/hd_cells/hd_cells.spice, the logic's kit cells extracted by Magic (seconds)"

# Python packages the scripts and tests import (the EDA tools come with the machine)
setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

# the README's test command: unit tests of the product scripts (they build the model), the list of
# what is still open, then the drawn core's GDS, the model's binary and the sign-off of every
# configuration in signoff/ (the list prints even when signoff fails)
check: test pending layout model signoff

test:
	$(PYTHON) -m pytest -q

# the drawn core (bias, ota1, int1_caps and the top int1) from its klayout.db script, into build/gds;
# rebuilt only when the script is newer, so that a run in progress never reads a GDS being rewritten
GDS = build/gds/bias.gds build/gds/ota1.gds build/gds/int1_caps.gds build/gds/int1.gds
layout: $(GDS)

$(GDS) &: layout/int1.py
	$(PYTHON_EXE) layout/int1.py

# the README's pictures of the drawn core (generated files, doc/img/int1_core.png, int1_caps.png)
layout-png: layout
	$(PYTHON_EXE) layout/png.py

signoff: layout model hd-cells
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (unmet rows, parts not built yet)"; cat signoff/pending

# the main job: the I/Q pair and one channel on transistors at the typical corner, converting three
# DC inputs beside the real-number model (benches/demo.toml)
demo: layout model hd-cells
	@echo "== demo: the modulator on transistors at tt (drawn int1 leaves extracted), 128 decisions of"
	@echo "   DC inputs: the I/Q pair with I at +0.5 FS and Q at -0.5 FS, one channel at +0.25 FS, and"
	@echo "   the model on the same inputs with its parameters from this corner's block decks (three"
	@echo "   ngspice runs at once)"
	signoff sim benches/demo.toml demo --corner tt --samples 0

# one bench at one corner while designing: make sim BENCH=gres CORNER=ss_cold
sim: sim-bench layout model hd-cells
	@config=$$(for c in $(SIM_CONFIGS); do grep -qx 'name = "$(BENCH)"' $$c && echo $$c && break; done); \
	  test -n "$$config" || { echo "no configuration lists a bench $(BENCH): $(SIM_CONFIGS)"; exit 2; }; \
	  echo "signoff sim $$config $(BENCH) --corner $(CORNER) --samples 0"; \
	  signoff sim $$config $(BENCH) --corner $(CORNER) --samples 0

sim-bench:
	@test -n "$(BENCH)" || { echo "make sim needs BENCH=name (make help lists where benches live)"; exit 2; }

# the 4096-decision sine record at tt beside the model on the same input (outside CI, review F11)
sine-long: layout model hd-cells
	signoff sim benches/long.toml sine_long --corner tt --samples 0

# the I/Q pair's crosstalk at tt, a tone on I and a DC input on Q (outside CI)
crosstalk: layout model hd-cells
	signoff sim benches/long.toml crosstalk --corner tt --samples 0

# the design benches (ron, ota2_dc) and the phase generator's (phases, a sign-off bench), at every corner
design: hd-cells
	@set -e; for c in tt ss_cold ss_hot ff_cold; do \
	  for b in ron ota2_dc; do signoff sim benches/design.toml $$b --corner $$c --samples 0; done; \
	  signoff sim signoff/sdm.toml phases --corner $$c --samples 0; done

# the error budget, written to doc/budget.md (generated)
budget:
	@echo "== budget: model sweeps of every error at each corner on 5 cores, about 6 minutes; writes doc/budget.md"
	$(PYTHON) budget/budget.py > doc/budget.md
	@echo "wrote doc/budget.md"

# the logic's kit cells, extracted by Magic from copies of the kit's layouts in build/hd_cells
# (generated, not committed); rebuilt only when the generator or the logic is newer, and replaced
# in one step, so that a run in progress never reads a half-written file
HD_CELLS = build/hd_cells/hd_cells.spice
hd-cells: $(HD_CELLS)

$(HD_CELLS): sdm/hd_cells.py netlist/logic.spice
	$(PYTHON) sdm/hd_cells.py

# the datasheet and its plots (generated files) from the last whole signoff run in build/signoff and
# the last make crosstalk: make datasheet RUN="the CI run of commit abc1234" XTALK_RUN="..."
datasheet:
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --crosstalk-run "$(XTALK_RUN)"

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
