# model/model.mk: builds the real-number model's run binary with Verilator (included from the
# Makefile; alone: make -f model/model.mk model). Output: build/model/model_tb, which
# sdm/model.py runs. Plain -O2 with -ffp-contract=off (no fused multiply-add: the loop is evaluated
# as written on every host), no -march=native (gcc 12 miscompiles under it on some hosts).
VERILATOR ?= verilator
MODEL_DIR := build/model
MODEL_SRC := model/sdm_model.sv model/model_tb.sv
MODEL_BIN := $(MODEL_DIR)/model_tb

.PHONY: model

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC) model/model.mk
	@mkdir -p $(MODEL_DIR)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME \
	  --top-module model_tb -Mdir $(MODEL_DIR)/obj -o ../model_tb \
	  -CFLAGS -O2 -CFLAGS -ffp-contract=off -j 4 $(MODEL_SRC)
