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
