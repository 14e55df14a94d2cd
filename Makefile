PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := vetsar_switch vetsar_drv_x1 vetsar_drv_x2 vetsar_drv_x4 vetsar_drv_x8 \
          vetsar_cmp vetsar_trim vetsar_ready vetsar_dacready
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists dac logic setup convert crossings test clean

all: netlists dac logic

netlists: $(NETLISTS)

# xschem exits 1 now and then when HOME has no .xschem, so make it first
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

dac: spice/vetsar_dac_array.spice

spice/vetsar_dac_array.spice: scripts/gen_dac_array.py
	$(PYTHON) $< > $@

logic: build/logic/vetsar_sar.spice

build/logic/vetsar_sar.spice: rtl/vetsar_sar.sv scripts/synth_logic.ys scripts/gates_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys
	$(PYTHON) scripts/gates_to_spice.py build/logic/vetsar_sar.json vetsar_sar > $@

RESULT := build/signoff/vetsar.sim.converter/spec/converter/tt_1v80_27C/command.log

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

convert: setup all
	signoff sim signoff/vetsar.toml converter --corner tt_1v80_27C
	@cat $(RESULT)

# the converter bench at the eight crossings of supply and temperature, one at a time; writes doc/crossings.md
crossings: setup all
	$(PYTHON) scripts/crossings.py

test: setup all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
