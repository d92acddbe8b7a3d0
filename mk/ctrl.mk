# control logic: synthesis to kit stdcells, spice netlist, icarus benches

PDK_ROOT     ?= /opt/pdk
CTRL_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB     := $(CTRL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS   := $(CTRL_KIT)/spice/sg13g2_stdcell.spice
CTRL_MODELS  := $(CTRL_KIT)/verilog/sg13g2_udp.v $(CTRL_KIT)/verilog/sg13g2_stdcell.v
CTRL_DIR     := build/ctrl
CTRL_RTL     := rtl/trabrok_ctrl.sv
CTRL_BENCHES := tb_trabrok_ctrl tb_reset
CTRL_PY      ?= python3
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys

.PHONY: ctrl logic-test logic-test-rtl logic-test-gates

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

# each bench on the rtl and on the synthesised netlist with the kit's models
logic-test: logic-test-rtl logic-test-gates

logic-test-rtl:
	@mkdir -p $(CTRL_DIR)/logic
	@set -e; for tb in $(CTRL_BENCHES); do \
	  $(IVERILOG) -g2012 -o $(CTRL_DIR)/logic/$$tb.rtl.vvp tests/logic/$$tb.sv $(CTRL_RTL); \
	  $(VVP) -n $(CTRL_DIR)/logic/$$tb.rtl.vvp > $(CTRL_DIR)/logic/$$tb.rtl.log 2>&1 \
	    || { cat $(CTRL_DIR)/logic/$$tb.rtl.log; echo "$$tb (rtl) FAILED"; exit 1; }; \
	  grep -qE ", 0 failed$$" $(CTRL_DIR)/logic/$$tb.rtl.log \
	    || { cat $(CTRL_DIR)/logic/$$tb.rtl.log; echo "$$tb (rtl) FAILED"; exit 1; }; \
	  echo "$$tb (rtl): $$(grep ' passed, ' $(CTRL_DIR)/logic/$$tb.rtl.log)"; \
	done

logic-test-gates: $(CTRL_DIR)/trabrok_ctrl.v
	@mkdir -p $(CTRL_DIR)/logic
	@set -e; for tb in $(CTRL_BENCHES); do \
	  $(IVERILOG) -g2012 -o $(CTRL_DIR)/logic/$$tb.gates.vvp tests/logic/$$tb.sv $< $(CTRL_MODELS) \
	    2> $(CTRL_DIR)/logic/$$tb.gates.compile.log \
	    || { cat $(CTRL_DIR)/logic/$$tb.gates.compile.log; exit 1; }; \
	  $(VVP) -n $(CTRL_DIR)/logic/$$tb.gates.vvp > $(CTRL_DIR)/logic/$$tb.gates.log 2>&1 \
	    || { cat $(CTRL_DIR)/logic/$$tb.gates.log; echo "$$tb (gates) FAILED"; exit 1; }; \
	  grep -qE ", 0 failed$$" $(CTRL_DIR)/logic/$$tb.gates.log \
	    || { cat $(CTRL_DIR)/logic/$$tb.gates.log; echo "$$tb (gates) FAILED"; exit 1; }; \
	  echo "$$tb (gates): $$(grep ' passed, ' $(CTRL_DIR)/logic/$$tb.gates.log)"; \
	done
