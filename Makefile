CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/rtl/sequencer.vvp
JOBS ?= $(shell nproc)
comma := ,

.PHONY: all chain test pytest latchup signoff rtl layout clean records duty wake-bias ripple supply-rejection vtia-mismatch wake-mismatch crossings

all: chain

PYTHON_EXE ?= python3
LAYOUT := build/layout/frontend.gds

rtl: $(SEQUENCER)

layout: $(LAYOUT)

$(LAYOUT): layout/frontend.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/frontend.py $@

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

chain: $(SEQUENCER)
	signoff sim signoff/ketlia.toml chain --corner tt

test: pytest latchup signoff

pytest:
	python3 -m pytest -q tests

# Every part of each active region against the latch-up rules' 20 um, which the kit's deck
# tests per shape only.
latchup: $(LAYOUT)
	$(PYTHON_EXE) scripts/latchup.py $(LAYOUT)

# Both configurations run at once, the front end's on FRONTEND_JOBS more cores, so that its
# extracted runs overlap the chain's. Each log is printed whole when both have ended.
FRONTEND_JOBS ?= 3
signoff: $(SEQUENCER) $(LAYOUT)
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = frontend ]; then jobs=$(FRONTEND_JOBS); else jobs=$(JOBS); fi; \
	  ( signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# RECORDS
# Each runs one sweep outside CI and writes its table to doc/records. RECORD_VIEW= runs the
# extracted front end where one is drawn.
RECORD_VIEW ?= --schematic
CHAIN_FIGURES := zt_mohm,zmag_mohm,wake_us,residual_i_pct

define record
	mkdir -p doc/records
	-signoff sim $(1) $(2) $(RECORD_VIEW) -j $(JOBS) --out build/records/$(3) $(4)
	python3 scripts/record.py build/records/$(3) $(2) --figures $(5) --title "$(6)" \
	  --command "signoff sim $(1) $(2) $(RECORD_VIEW) $(4)" > build/records/$(3).md
	mv build/records/$(3).md doc/records/$(3).md
endef

records: duty wake-bias ripple supply-rejection vtia-mismatch

duty: $(SEQUENCER)
	$(call record,signoff/ketlia.toml,chain,duty,--corner tt$(comma)ss_cold --at duty=0.49$(comma)0.51,$(CHAIN_FIGURES),Chain with 49% and 51% clock duty at the pins)

wake-bias: $(SEQUENCER)
	$(call record,signoff/ketlia.toml,chain,wake-bias,--corner tt$(comma)ss_cold --at i_bias=0$(comma)50u$(comma)100u,$(CHAIN_FIGURES),Chain wake-up at 0$(comma) 50 and 100 uA of detector bias)

ripple: $(SEQUENCER)
	$(call record,signoff/ketlia.toml,chain,ripple,--corner tt$(comma)ss_cold --at ripple=0$(comma)10m,$(CHAIN_FIGURES),Chain with 10 mV of VDDA ripple at 150 kHz in phase with CLKI)

supply-rejection:
	$(call record,records/supply.toml,rejection,supply-rejection,--corner tt$(comma)ss_cold,vtia_na_per_mv$(comma)post_na_per_mv$(comma)vtia_uv_per_mv$(comma)post_uv_per_mv$(comma)vref_uv_per_mv$(comma)zt_kohm$(comma)zpost_mohm,VDDA to VTIA and to the post-amplifier output at 150 kHz$(comma) referred to the input)

vtia-mismatch:
	$(call record,records/mismatch.toml,dcloop,vtia-mismatch,--corner tt$(comma)ss_cold --samples 30,vtia0_mv$(comma)vtia1_mv$(comma)release0_mv$(comma)release1_mv,VTIA - VREF over 30 mismatch samples)

wake-mismatch: $(SEQUENCER)
	$(call record,records/mismatch.toml,chain,wake-mismatch,--corner tt$(comma)ss_cold --samples 30,$(CHAIN_FIGURES),Chain wake-up over 30 mismatch samples)

# Slow and cold is the locked ss_cold. The other crossings are defined in records/crossings.toml.
# --samples 0 gives the backend one nominal run a corner in place of its 30 mismatch samples.
CROSSINGS := ss_cold,ss_hot,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := loops,dcloop,backend,startup

crossings:
	mkdir -p doc/records
	-signoff sim records/crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) $(RECORD_VIEW) -j $(JOBS) \
	  --samples 0 --corner $(CROSSINGS) --out build/records/crossings
	python3 scripts/crossings.py build/records/crossings records/crossings.toml --benches $(CROSSING_BENCHES) \
	  --corners $(CROSSINGS) --title "Block benches at the crossing corners" \
	  --command "signoff sim records/crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) $(RECORD_VIEW) --samples 0 --corner $(CROSSINGS)" \
	  > build/records/crossings.md
	mv build/records/crossings.md doc/records/crossings.md

clean:
	rm -rf build
