SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/trabrok.toml
CORNER  ?= tt
BENCHES := top trim drift kick_fast kick_lp loop idd psrr startup mode seq lvl lvok ctrl logic model supply_step

.PHONY: all main test pytest signoff clean $(addprefix bench-,$(BENCHES))

all: ctrl

-include mk/*.mk

# the whole circuit at the typical corner
main: ctrl extract
	$(SIGNOFF) sim $(CONFIG) top --corner $(CORNER)

# one bench at one corner: make bench-kick_fast CORNER=ss_cold
$(addprefix bench-,$(BENCHES)): bench-%: ctrl extract
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core alone (DRC, LVS, its own row), then every row of the IP on it
signoff: ctrl extract
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest logic-test layout-rules signoff

clean:
	rm -rf build
