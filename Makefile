SIGNOFF ?= signoff
CONFIG  := signoff/trabrok.toml
CORNER  ?= tt

.PHONY: all test main ci-deps clean

all:

-include mk/*.mk

clean:
	rm -rf build
