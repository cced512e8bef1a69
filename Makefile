# ketlia: `make` simulates the whole chain at typical, `make test` runs every test and sign-off.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/sequencer.vvp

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
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
