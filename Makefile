# DIOTRA build and verification

CORNER ?= tt
TEMP ?=
JOBS ?= $(shell nproc)
CONFIG := signoff/diotra.toml
PYTHON ?= python3

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_ss_cold := ss_cold
corner_ff_hot := ff_hot
SIGNOFF_CORNER = $(or $(corner_$(CORNER)),$(error unknown corner '$(CORNER)'; known corners: tt, ss (ss_cold), ff (ff_hot)))
AT = $(if $(TEMP),--at temp=$(TEMP))

BENCHES := trim tempco load_step loop psrr iq startup ref_start comparator logic ladder_tree ref_temp ref_cell_start comparator_sar

.PHONY: all logic sim trim crossings test test-measure test-logic signoff layout extract yield clean

all: logic

# compile the trim logic for d_cosim
logic: build/logic/trim_sar

build/logic/trim_sar: rtl/trim_sar.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# every bench at one corner
sim: logic
	signoff sim $(CONFIG) $(BENCHES) --corner $(SIGNOFF_CORNER) $(AT) -j $(JOBS)

# whole circuit with the on-chip search
trim: logic
	signoff sim $(CONFIG) trim --corner $(SIGNOFF_CORNER) $(AT) --samples 0

# shortest benches at the crossings of the specification ranges
CROSSINGS := ff_hot_low,ss_cold_passive_low,ff_hot_passive_high,ss_cold_high
crossings: logic
	signoff sim benches/crossings.toml trim load_step loop psrr startup ref_start iq --corner $(CROSSINGS) --samples 0 -j $(JOBS)

test: test-measure signoff

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tests/run_trim_sar_tb.sh

signoff: logic
	signoff run $(CONFIG) -j $(JOBS)

layout extract yield:
	@echo "make $@: the drawn reference core and the model are not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
