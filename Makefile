# ullshaper: build, simulate and sign off.
#   make sim      the modulator at typical: DC inputs and a short sine (codes, swings)
#   make test     what CI runs before sign-off: the logic build and the pytest suite
#   make signoff  the whole sign-off run (minutes; only SIGNOFF PASS is signed off)
#   make review   the design-review runs kept as benches (quantizer, clocks, corners)
#   make layout   int1 drawn by its klayout.db script: build/layout/int1.gds
#   make extracted int1 extracted by Magic, fingers merged: build/merged/int1.spice
#   make mismatch quant on 20 fixed-seed mismatch draws at tt: comparator offsets
#   make crossings each block's shortest bench at the corners outside CI
#   make overload  full-scale DC then 0: the model at every corner on 20 draws (with the
#                  stable input range), transistors at tt both ways (about 13 min each)
#   make datasheet the datasheet's plots at tt into doc/*.png (doc/plots.py): the model,
#                  ota1's open loop and int1's settling on the extracted int1
SHELL   := /bin/bash
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/ullshaper.toml
BUILD   := build

.PHONY: all rtl layout extracted sim test signoff review mismatch crossings overload datasheet clean

all: rtl

# The DWA logic compiled for ngspice's d_cosim (Icarus): build/rtl/dwa_cosim.vvp
rtl: $(BUILD)/rtl/dwa_cosim.vvp

$(BUILD)/rtl/dwa_cosim.vvp: rtl/dwa_cosim.sv rtl/dwa.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/dwa_cosim.sv rtl/dwa.sv

# int1 drawn (GDS into build/layout/, never committed)
layout: $(BUILD)/layout/int1.gds

$(BUILD)/layout/int1.gds: layout/int1.py
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/int1.py $@

# int1 extracted by Magic and matched against ip/ by signoff, then each
# device's fingers folded into one (build/merged, which the configurations
# simulate). An empty int1_netlist makes signoff extract write Magic's netlist
# instead of copying the merged one.
extracted: $(BUILD)/merged/int1.spice

$(BUILD)/magic/int1.spice: $(BUILD)/layout/int1.gds ip/int1.spice ip/ota1.spice signoff/int1.toml
	signoff extract -D int1_netlist= --out $(BUILD)/magic/log --to $(dir $@) signoff/int1.toml int1

$(BUILD)/merged/int1.spice: $(BUILD)/magic/int1.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

sim: rtl extracted
	signoff sim $(CONFIG) dc --corner tt --at dcin=0.7
	signoff sim $(CONFIG) sine --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	signoff run $(CONFIG)

review: rtl
	for c in tt ss_hot; do signoff sim $(CONFIG) quant --corner $$c; done
	for c in tt ss_cold ss_hot ff_hot; do signoff sim $(CONFIG) clkgen --corner $$c; done

mismatch: rtl
	signoff sim $(CONFIG) quant --corner tt --samples 20 --out $(BUILD)/mismatch -j 2
	$(PYTHON) benches/offsets.py $(BUILD)/mismatch 20

crossings: rtl layout
	signoff sim benches/crossings.toml ota1_ac ota2_ac settle drift quant clkgen cosim --out $(BUILD)/crossings -j 2

overload: rtl extracted
	for c in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) overload_model --corner $$c --samples 20 --out $(BUILD)/overload/model_$$c -j 2; \
	done
	signoff sim $(CONFIG) overload --corner tt --samples 0 --at dcin=1.0 --out $(BUILD)/overload/pos -j 1
	signoff sim $(CONFIG) overload --corner tt --samples 0 --at dcin=-1.0 --out $(BUILD)/overload/neg -j 1

datasheet: extracted
	signoff sim signoff/int1.toml settle --corner tt --out $(BUILD)/plots/settle
	SETTLE_RUN=$(BUILD)/plots/settle/spec/settle/tt signoff sim $(CONFIG) datasheet --corner tt --samples 0 --out $(BUILD)/plots/model

clean:
	rm -rf $(BUILD)
