# bafresonator_sdm: build, design runs and checks. `make check` is the test command of the README
# and of CI; `make demo` runs the main job (the whole modulator at typical, bitstream mean and SNDR).
PYTHON ?= python3
# the kit tools' Python, which has the klayout module (set on this machine; this is its path)
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
BENCH ?= sine

.PHONY: all setup check test layout layout-png signoff pending demo sim design budget cases datasheet clean

# the real-number model (target model: build/model/model_tb), the logic's benches and its flow
include model/model.mk
include logic/logic.mk
include flow/flow.mk

all: check

# Python packages the scripts and tests import (the EDA tools come with the machine)
setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

# the README's test command: unit tests of the product scripts (they build the model), the list of
# what is still open, then the drawn core's GDS, the model's binary and the sign-off of every
# configuration in signoff/ (the list prints even when signoff fails)
check: test pending layout model signoff

test:
	$(PYTHON) -m pytest -q

# the drawn core (bias, ota1, int1_caps and the top int1) from its klayout.db script, into build/gds
layout:
	$(PYTHON_EXE) layout/int1.py

# the README's pictures of the drawn core (generated files, doc/img/int1_core.png, int1_caps.png)
layout-png: layout
	$(PYTHON_EXE) layout/png.py

signoff: layout model
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (unmet rows, parts not built yet)"; cat signoff/pending

# the main job: the whole modulator on transistors at the typical corner, a -3.5 dBFS tone
demo: layout
	signoff sim signoff/sdm.toml sine --corner tt

# one bench at one corner while designing: make sim BENCH=gres CORNER=ss_cold
sim: layout
	signoff sim signoff/sdm.toml $(BENCH) --corner $(CORNER) --samples 0

# design benches with no row (ron, phases, ota2_dc), at every corner
design:
	@set -e; for b in ron phases ota2_dc; do \
	  for c in tt ss_cold ss_hot ff_cold; do signoff sim benches/design.toml $$b --corner $$c --samples 0; done; done

# the error budget, written to doc/budget.md (generated)
budget:
	$(PYTHON) budget/budget.py > doc/budget.md

# the datasheet and its plots (generated files) from the last whole signoff run in build/signoff:
# make datasheet RUN="the CI run of commit abc1234"
datasheet:
	$(PYTHON) doc/datasheet.py --run "$(RUN)"

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
