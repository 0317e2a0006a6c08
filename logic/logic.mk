# logic/logic.mk: the logic block's two benches (included from the Makefile; alone:
# make -f logic/logic.mk logic-bench). Outputs in $(LOGIC_BUILD) (build/logic by default;
# logic/bench.py builds into signoff's run folder).
#   logic-tb      Verilator bench of logic/sdm_logic.sv around the model (logic/tb/logic_tb.sv),
#                 the hd cells as timed stand-ins (logic/tb/hd_cells_sim.sv); prints failures = N
#   logic-reset   Icarus test of logic/sdm_logic.sv with the kit's own hd cell models
#                 (logic/tb/logic_reset_tb.sv); prints unknown_outputs = N
# Plain -O2, no -march=native (gcc 12 miscompiles under it on some hosts).
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_BUILD ?= build/logic
LOGIC_PARAMS ?= tests/cases/model_ideal.params
HD_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

LOGIC_TB_SRC := logic/tb/hd_cells_sim.sv logic/sdm_logic.sv model/sdm_model.sv logic/tb/logic_tb.sv
LOGIC_RESET_SRC := logic/sdm_logic.sv logic/tb/logic_reset_tb.sv

.PHONY: logic-bench logic-tb logic-reset logic-tb-bin logic-reset-bin

logic-bench: logic-tb logic-reset

logic-tb-bin: $(LOGIC_BUILD)/logic_tb
logic-reset-bin: $(LOGIC_BUILD)/logic_reset.vvp

# ZERODLY: a pin delay's expression picks its rise or fall figure at run time (none is 0)
$(LOGIC_BUILD)/logic_tb: $(LOGIC_TB_SRC) logic/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
	  --top-module logic_tb -Mdir $(LOGIC_BUILD)/obj_tb -o ../logic_tb \
	  -CFLAGS -O2 -j 2 $(LOGIC_TB_SRC)

# the kit's cell models as shipped (timing branch, its specify delays all 0): -Ttyp picks them
$(LOGIC_BUILD)/logic_reset.vvp: $(LOGIC_RESET_SRC) logic/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Ttyp -o $@ $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v \
	  $(LOGIC_RESET_SRC)

logic-tb: $(LOGIC_BUILD)/logic_tb
	$(LOGIC_BUILD)/logic_tb +params=$(LOGIC_PARAMS)

logic-reset: $(LOGIC_BUILD)/logic_reset.vvp
	$(VVP) -n $(LOGIC_BUILD)/logic_reset.vvp

# ---- the decimator pair (logic/cic.sv, logic/cic_iq.sv)
#   cic-tb      Verilator bench around two loop models (logic/tb/cic_tb.sv); prints failures = N
#   cic-reset   Icarus test with the kit's cell models (logic/tb/cic_reset_tb.sv); prints
#               unknown_outputs = N
CIC_RTL := logic/cic.sv logic/cic_iq.sv
CIC_TB_SRC := logic/tb/hd_cells_sim.sv $(CIC_RTL) model/sdm_model.sv logic/tb/cic_tb.sv
CIC_RESET_SRC := $(CIC_RTL) logic/tb/cic_reset_tb.sv

.PHONY: cic-bench cic-tb cic-reset cic-tb-bin cic-reset-bin

cic-bench: cic-tb cic-reset

cic-tb-bin: $(LOGIC_BUILD)/cic_tb
cic-reset-bin: $(LOGIC_BUILD)/cic_reset.vvp

$(LOGIC_BUILD)/cic_tb: $(CIC_TB_SRC) logic/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
	  --top-module cic_tb -Mdir $(LOGIC_BUILD)/obj_cic -o ../cic_tb \
	  -CFLAGS -O2 -j 2 $(CIC_TB_SRC)

$(LOGIC_BUILD)/cic_reset.vvp: $(CIC_RESET_SRC) logic/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Ttyp -o $@ $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v \
	  $(CIC_RESET_SRC)

cic-tb: $(LOGIC_BUILD)/cic_tb
	$(LOGIC_BUILD)/cic_tb +params=$(LOGIC_PARAMS)

cic-reset: $(LOGIC_BUILD)/cic_reset.vvp
	$(VVP) -n $(LOGIC_BUILD)/cic_reset.vvp
