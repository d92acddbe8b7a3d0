# layout: LU.b and wide-metal spacing measured on the core's GDS, and the
# datasheet's layout plot (the `layout` target is in mk/layout.mk)

RULES_PY   ?= python3
RULES_GDS  := build/layout/trabrok_core.gds
RULES_CELL := trabrok_core
RULES_PNG  := doc/layout.png

# layout is phony: the directory layout/ must not stand in for it
.PHONY: layout layout-rules layout-png

layout-rules: layout
	$(RULES_PY) layout/rules.py $(RULES_GDS) --cell $(RULES_CELL)

layout-png: layout
	$(RULES_PY) layout/png.py $(RULES_GDS) $(RULES_PNG) --cell $(RULES_CELL)
