# layout of trabrok_core: layout/core.py draws it with the kit's PCells

PDK_ROOT      ?= /opt/pdk
PYTHON_EXE    ?= python3
KLAYOUT_PATH  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR    := build/layout
LAYOUT_GDS    := $(LAYOUT_DIR)/trabrok_core.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py layout/draw.py scripts/core_array.py ip/trabrok_core.sp
	@mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py -o $@

# the drawn core's netlist that signoff/trabrok.toml simulates: Magic's
# extraction (signoff extract) with the schematic's selft=0 on the npn array
EXTRACTED     := build/extracted/trabrok_core.spice
EXTRACTED_SIM := build/extracted/trabrok_core_selft0.spice

.PHONY: extract
extract: $(EXTRACTED_SIM)

$(EXTRACTED_SIM): $(LAYOUT_GDS) layout/selft.py ip/trabrok_core.sp ip/trabrok_core_array.sp signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml trabrok_core
	$(PYTHON) layout/selft.py $(EXTRACTED) $@
