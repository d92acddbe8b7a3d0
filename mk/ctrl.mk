# control logic: synthesis to kit stdcells, spice netlist, icarus benches

PDK_ROOT     ?= /opt/pdk
CTRL_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB     := $(CTRL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS   := $(CTRL_KIT)/spice/sg13g2_stdcell.spice
CTRL_DIR     := build/ctrl
CTRL_RTL     := rtl/trabrok_ctrl.sv
CTRL_PY      ?= python3
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys

.PHONY: ctrl logic-test

all: ctrl
test: logic-test

ctrl: $(CTRL_DIR)/trabrok_ctrl.sp

$(CTRL_DIR)/trabrok_ctrl.v: $(CTRL_RTL) rtl/synth.tcl
	@mkdir -p $(CTRL_DIR)
	PDK_ROOT=$(PDK_ROOT) CTRL_OUT=$(CTRL_DIR) $(YOSYS) -q -l $(CTRL_DIR)/yosys.log -c rtl/synth.tcl
	@grep -m1 -E " cells$$" $(CTRL_DIR)/trabrok_ctrl.stat

$(CTRL_DIR)/trabrok_ctrl.sp: $(CTRL_DIR)/trabrok_ctrl.v scripts/verilog_to_spice.py
	$(CTRL_PY) scripts/verilog_to_spice.py $< -o $@ --top trabrok_ctrl \
	  --spice $(CTRL_CELLS) --liberty $(CTRL_LIB) --power vddl --ground vss

# self-checking bench and reset test, each on the rtl and on the gates
logic-test: $(CTRL_DIR)/trabrok_ctrl.v
	@mkdir -p $(CTRL_DIR)/logic
	@CTRL_NETLIST=$< IVERILOG=$(IVERILOG) VVP=$(VVP) benches/logic.sh $(CTRL_DIR)/logic \
	  > $(CTRL_DIR)/logic/summary.log || { cat $(CTRL_DIR)/logic/summary.log; exit 1; }
	@cat $(CTRL_DIR)/logic/summary.log
	@grep -qx "failures = 0" $(CTRL_DIR)/logic/summary.log
	@grep -qx "unknown_outputs = 0" $(CTRL_DIR)/logic/summary.log
