CONFIG := signoff/ledger_null.toml
SIM := signoff sim $(CONFIG)

.PHONY: merged all test amp model model-yield signoff blocks crossings duty demod-timing balance-record macro macro-netlist clean layout layout-png floorplan-png logic-bench flow held-skewed

all: test

# Unit tests of the trim script and the bench measurements
test:
	python3 -m pytest -q tests

# The whole amplifier, clocked, at typical
amp: merged
	$(SIM) func --corner tt

# The model's agreement with the transistors, one corner after another
model: merged
	for corner in tt ss_cold ff_hot; do $(SIM) model --corner $$corner; done

# Production trim of 1000 model parts drawn from a sign-off run's spreads
VALUES ?= build/signoff/ledger_null/spec/values.csv

model-yield:
	python3 scripts/model_yield.py $(VALUES)

# Every row at every corner, as CI runs it
signoff: merged
	signoff run $(CONFIG)

# Block benches that no row judges; the DAC's probes name inner devices of
# its schematic, so that bench runs on the schematic
blocks: merged
	for corner in tt ss_cold ff_hot; do $(SIM) clkgen --corner $$corner; done
	for corner in tt ss_cold ff_hot; do $(SIM) trimdac --corner $$corner --schematic; done

# Shortest benches at the crossings of the ranges, outside CI
crossings: merged
	tclsh scripts/crossings.tcl

clean:
	rm -rf build

# Core layout from the kit's device generators
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS := ln_core ln_clkgen ln_stage1 ln_output ln_bias ln_trimdac
LAYOUTS := $(foreach block,$(BLOCKS),$(if $(wildcard layout/$(block).tcl),build/gds/$(block).gds))

layout: $(LAYOUTS)

# Magic's extraction of each drawn block, matched by its own configuration,
# with parallel fingers merged for simulation
MERGED := $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUTS))

merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py cells/%.spice
	signoff extract signoff/ledger_null_$(patsubst ln_%,%,$*).toml $* > build/gds/$*.extract.log 2>&1 || (cat build/gds/$*.extract.log; exit 1)
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

build/gds/%.gds: layout/%.tcl layout/procs.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1 || (tail -20 build/gds/$*.log; exit 1)
	! grep -q "Error parsing" build/gds/$*.log
	test -s $@

# Picture of the core for the documents
layout-png: build/gds/ln_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/ln_core.gds doc/ln_core_layout.png

# Picture of the six drawn blocks placed at the floorplan's origins
floorplan-png: layout
	$(PYTHON_EXE) scripts/floorplan_png.py build/gds doc/floorplan.png

# Code-0 offset with the CLK high time moved by 10 ns and by 1 % of a period
duty: merged
	for skew in -156 -10 0 10 156; do python3 scripts/clock_duty.py $$skew; done

# The trim and its held code at the skewed process corners, six seeds each
held-skewed: merged
	for corner in sf fs; do signoff sim scripts/skewed.toml trim --corner $$corner --samples 6 -j 3 --out build/skewed/$$corner; done

# Code-0 offset with the demodulator moved about 10 ns either way against the input chopper
demod-timing: merged
	for corner in tt ss_cold ff_hot; do $(SIM) demod_timing --corner $$corner; done

# Untrimmed offset over six seeds at typical with Rb in place and with Rb bypassed
balance-record: merged
	$(SIM) balance --corner tt --samples 6 -j 2 --out build/balance

# Trim control logic around the amplifier model in Icarus, in signoff's run
# folder when signoff calls it
LOGIC_DIR = $(or $(SIGNOFF_DIR),build/logic)
LOGIC_SOURCES = benches/logic/ln_trim_ctrl_tb.sv rtl/ln_trim_ctrl.sv model/ln_amp_model.sv

logic-bench:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/ln_trim_ctrl_tb.vvp -s ln_trim_ctrl_tb $(LOGIC_SOURCES) > $(LOGIC_DIR)/iverilog.log 2>&1 \
		|| (cat $(LOGIC_DIR)/iverilog.log; exit 1)
	vvp -n $(LOGIC_DIR)/ln_trim_ctrl_tb.vvp > $(LOGIC_DIR)/vvp.log 2>&1 || (cat $(LOGIC_DIR)/vvp.log; exit 1)
	cat $(LOGIC_DIR)/vvp.log
	grep -q '^unknown_outputs = [0-9]' $(LOGIC_DIR)/vvp.log
	grep -q '^failures = [0-9]' $(LOGIC_DIR)/vvp.log

# Trim control logic through the kit's OpenROAD flow, in build/flow
flow:
	$(MAKE) --no-print-directory -f flow/Makefile

# The macro's logic netlist from the flow's placed and routed cells; the
# generated file is committed
macro-netlist: flow
	python3 scripts/macro_netlist.py build/flow/6_final.v cells/ledger_null.spice

# The macro at typical: a code loaded through TRIM and TRIM_LOAD moves OUT
macro: merged
	$(SIM) macro --corner tt --out build/macro
