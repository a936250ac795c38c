# DIOTRA build and verification

CORNER ?= tt
TEMP ?=
JOBS ?= $(shell nproc)
CONFIG := signoff/diotra.toml
CORE_CONFIG := signoff/refcore.toml
LOOP_CONFIG := signoff/loop.toml
FUSE_CONFIG := signoff/fuse.toml
COMPARATOR_CONFIG := signoff/comparator.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON)

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_ss_cold := ss_cold
corner_ff_hot := ff_hot
SIGNOFF_CORNER = $(or $(corner_$(CORNER)),$(error unknown corner '$(CORNER)'; known corners: tt, ss (ss_cold), ff (ff_hot)))
AT = $(if $(TEMP),--at temp=$(TEMP))

BENCHES := trim tempco load_step loop psrr iq startup ref_start comparator fuse_read fuse_startup retention retention_iq retention_loop retention_exit retention_step short_circuit droop load_range logic ladder_tree ref_temp comparator_sar por efuse iq_parts current_limit limit_knee
# These probe device currents, which only the schematic names
SCHEMATIC_BENCHES := ref_cell_start

.PHONY: all logic flow sim trim crossings tempco-mismatch test test-measure test-logic signoff layout layout-plot extract yield clean

all: logic layout

# compile the logic for d_cosim, the top and the search alone for its block bench
logic: build/logic/diotra_ctl build/logic/trim_sar

build/logic/diotra_ctl: rtl/trim_sar.sv rtl/diotra_ctl.sv
	mkdir -p build/logic
	iverilog -g2012 -s diotra_ctl -o $@ $^

build/logic/trim_sar: rtl/trim_sar.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# logic through the OpenROAD flow, one core
flow:
	bash flow/run.sh

# drawn leaf cells, and the reference core's top for the plot
# Redrawn on every call, because a planted fault patches the script in a copied tree.
layout:
	$(LAYOUT_PYTHON) layout/refcore.py

layout-plot: layout
	$(LAYOUT_PYTHON) doc/layout_plot.py

# LVS match and extracted netlists in build/extracted
extract: layout
	signoff extract $(CORE_CONFIG) ref ladder
	signoff extract $(LOOP_CONFIG) ea pass
	signoff extract $(FUSE_CONFIG) por efuse fuse_links
	signoff extract $(COMPARATOR_CONFIG) comparator

# every bench at one corner
sim: logic layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(SIGNOFF_CORNER) $(AT) -j $(JOBS)
	signoff sim $(CONFIG) efuse --at reads=1 --out build/signoff/diotra-efuse-reads --corner $(SIGNOFF_CORNER) $(AT)
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --out build/signoff/diotra-schematic --corner $(SIGNOFF_CORNER) $(AT) -j $(JOBS)

# whole circuit with the on-chip search
trim: logic layout
	signoff sim $(CONFIG) trim --corner $(SIGNOFF_CORNER) $(AT) --samples 0

# shortest benches at the crossings of the specification ranges
CROSSINGS := ff_hot_low,ss_cold_passive_low,ff_hot_passive_high,ss_cold_high,ff_cold_passive_typical,ff_cold_passive_high
crossings: logic layout
	signoff sim benches/crossings.toml trim load_step loop psrr startup ref_start iq fuse_read fuse_startup load_range --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# temperature rows under mismatch on the extracted core, outside CI
tempco-mismatch: logic layout
	signoff sim benches/tempco_mismatch.toml tempco --samples 10 -j $(JOBS)

test: test-measure signoff

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tests/run_trim_sar_tb.sh --require-pass

# The drawn blocks' runs go alongside the whole circuit's, on one core each, and
# their logs are printed once all of them have ended.
DRAWN_CONFIGS := $(CORE_CONFIG) $(LOOP_CONFIG) $(FUSE_CONFIG) $(COMPARATOR_CONFIG)
signoff: logic layout
	mkdir -p build
	pids=""; for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 1 > build/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) -j $(JOBS); whole=$$?; \
	drawn=0; for pid in $$pids; do wait $$pid || drawn=1; done; \
	for config in $(DRAWN_CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	test $$whole = 0 && test $$drawn = 0

# model trim-yield record at every corner, outside CI
YIELD_RUN := build/signoff/yield-model
YIELD_MODEL := signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0
yield: logic layout
	$(YIELD_MODEL) -j 3 --out $(YIELD_RUN)
	$(PYTHON) model/yield_record.py $(foreach corner,tt ss_cold ff_hot,$(YIELD_RUN)/spec/model/$(corner)/model_parameters.json) --made-by "make yield" --model-run "$(YIELD_MODEL)"

clean:
	rm -rf build
