PYTHON ?= python3
BUILD := build
RTL := rtl/mimza_cal.sv rtl/mimza_txen.sv rtl/mimza_prbs.sv rtl/mimza_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
# the whole circuit first, so that its four seq runs start at once
SIGNOFF_CONFIGS := signoff/mimza.toml $(filter-out signoff/mimza.toml %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl sim test pytest signoff logic clean span crossed

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy pytest matplotlib

rtl: $(BUILD)/rtl/mimza_cosim.vvp

$(BUILD)/rtl/mimza_cosim.vvp: $(RTL) rtl/mimza_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

sim: setup rtl
	signoff sim signoff/mimza.toml seq --corner tt

logic: rtl
	$(PYTHON) benches/logic.py

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

test: setup rtl pytest signoff

# the dac span at the locked corners and at the crossed cases, one run a corner, each log under build/
span:
	@for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim benches/blocks.toml span --corner $$corner --out $(BUILD)/span/$$corner || exit 1; done

crossed:
	@for corner in ff_hot_low ss_cold_high ss_cold_bcs ff_cold_wcs; do \
		signoff sim benches/crossed.toml span --corner $$corner --out $(BUILD)/crossed/$$corner || exit 1; done

clean:
	rm -rf $(BUILD)
