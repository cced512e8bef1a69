CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/sequencer.vvp
JOBS ?= $(shell nproc)

.PHONY: all chain test pytest signoff rtl clean

all: chain

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

chain: $(SEQUENCER)
	signoff sim signoff/ketlia.toml chain --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: $(SEQUENCER)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
