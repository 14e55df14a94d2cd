PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := vetsar_switch vetsar_drv_x1 vetsar_drv_x2 vetsar_drv_x4 vetsar_drv_x8 \
          vetsar_cmp vetsar_trim vetsar_ready vetsar_dacready \
          vetsar_gtrim_x1 vetsar_gtrim_x2 vetsar_gtrim_x4 vetsar_gtrim_x8
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists layout layout-image extract dac logic setup convert clk_rise_sweep crossings power_blocks plots sine test clean

all: netlists layout extract dac logic

netlists: $(NETLISTS)

# xschem exits 1 now and then when HOME has no .xschem, so make it first
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := vetsar_cmp vetsar_trim vetsar_ready
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

# magic exits 0 after a script error, so every layout is removed first and must be written again
$(LAYOUTS) &: scripts/layout.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 </dev/null
	@for f in $(LAYOUTS); do test -s $$f || { tail -5 build/layout/magic.log; exit 1; }; done

# KLayout's Python module draws the picture in the documentation
layout-image: $(LAYOUTS)
	$(PYTHON_EXE) scripts/render_layout.py doc/core_layout.png $(LAYOUTS)

# C-only netlists of the drawn core, into build/extract: for integrators, and as the top-plate load of the dac bench
extract: $(LAYOUTS)
	@mkdir -p build/extract
	rm -f $(DRAWN:%=build/extract/%.spice)
	cd build/extract && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/extract.tcl > magic.log 2>&1 </dev/null
	@for cell in $(DRAWN); do test -s build/extract/$$cell.spice || { tail -5 build/extract/magic.log; exit 1; }; done
	# magic marks the substrate capacitance of internal nets with a trailing comment that ngspice rejects
	sed -i 's/ \*\*FLOATING$$//' $(DRAWN:%=build/extract/%.spice)

dac: spice/vetsar_dac_array.spice

spice/vetsar_dac_array.spice: scripts/gen_dac_array.py
	$(PYTHON) $< > $@

logic: build/logic/vetsar_sar.spice

build/logic/vetsar_sar.json build/logic/vetsar_sar.v &: rtl/vetsar_sar.sv scripts/synth_logic.ys
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys

# the stock flow places and routes the synthesised netlist, and OpenRCX extracts its wiring
build/logic/vetsar_sar.spef: build/logic/vetsar_sar.v $(wildcard scripts/flow/*)
	rm -f $@
	$(PYTHON) scripts/flow/route.py $< $@ --work build/logic/route --cores 2

# every net carries its routed capacitance
build/logic/vetsar_sar.spice: build/logic/vetsar_sar.json build/logic/vetsar_sar.spef scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< vetsar_sar --spef build/logic/vetsar_sar.spef > $@.tmp
	mv $@.tmp $@

RESULT := build/signoff/vetsar.sim.converter/spec/converter/tt_1v80_27C/command.log

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

convert: setup all
	signoff sim signoff/vetsar.toml converter --corner tt_1v80_27C
	@cat $(RESULT)

# two points at a time; the table is committed
clk_rise_sweep: setup all
	$(PYTHON) benches/clk_rise_sweep.py --jobs 2 --out build/clk_rise_sweep --doc doc/clk_rise_sweep.md

# the converter and gain benches at the eight crossings of supply and temperature, CROSSING_JOBS
# crossings at a time (one by default); writes doc/crossings.md and doc/crossings_gain.md
crossings: setup all
	$(PYTHON) scripts/crossings.py converter
	$(PYTHON) scripts/crossings.py gain

# the short block benches at the eight crossings, nominal devices, CROSSING_JOBS runs at a time;
# writes doc/crossings_blocks.md
.PHONY: crossings_blocks
crossings_blocks: setup all
	$(PYTHON) scripts/crossings_blocks.py

# the offset_trimmed samples trimmed at VDD/2 and read at VDD/2 -+ 0.1 V at every corner, two
# runs at a time; writes doc/offset_common_mode.md
.PHONY: offset_common_mode
offset_common_mode: setup all
	$(PYTHON) scripts/offset_common_mode.py

# supply power of each block at 2 MS/s, tt_1v80_27C, core extracted; prints a table
power_blocks: setup all extract
	$(PYTHON) scripts/power_blocks.py

# the datasheet's plots at tt_1v80_27C: the model bench's die, and one conversion of the converter bench
PLOTS := build/plots
plots: setup all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	rm -rf $(PLOTS)
	signoff sim signoff/vetsar.toml model --corner tt_1v80_27C -j 1 --out $(PLOTS)/model
	VETSAR_JOBS=2 signoff sim signoff/vetsar.toml converter --corner tt_1v80_27C -j 1 --out $(PLOTS)/converter
	$(PYTHON) scripts/plot_model.py $(PLOTS)/model/spec/model/tt_1v80_27C doc
	$(PYTHON) scripts/plot_conversion.py $(PLOTS)/converter/spec/converter/tt_1v80_27C/code200 doc/conversion.png

# the 906.25 kHz sine on transistors at tt and ss, 64 conversions as 8 decks on 3 workers; writes doc/sine.md
SINE := build/sine
SINE_JOBS ?= 3
sine: setup all
	rm -rf $(SINE)
	VETSAR_SINE_SAMPLES=64 VETSAR_JOBS=$(SINE_JOBS) signoff sim signoff/vetsar.toml sine --corner tt_1v80_27C -j 1 --out $(SINE)/tt
	VETSAR_SINE_SAMPLES=64 VETSAR_JOBS=$(SINE_JOBS) signoff sim signoff/vetsar.toml sine --corner ss_1v62_m20C -j 1 --out $(SINE)/ss
	$(PYTHON) scripts/sine_table.py doc/sine.md $(SINE)/tt/spec/sine/tt_1v80_27C $(SINE)/ss/spec/sine/ss_1v62_m20C

test: setup all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
