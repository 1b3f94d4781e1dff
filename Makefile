# Okeweave build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice)
RTL := $(wildcard rtl/*.sv)
CASES := $(basename $(notdir $(wildcard tests/cases/*.csv)))
STIMULI := $(CASES:%=$(BUILD)/stimulus/%.src)

.PHONY: all netlists rtl model stimulus layout unit-check plot-layout sim check test signoff crossed device-voltages compare-switches datasheet clean

all: netlists rtl model stimulus layout

# leaf cells from xschem
netlists: $(NETLISTS)

$(BUILD)/netlists/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $*.spice $< > $(BUILD)/netlists/$*.log 2>&1 \
	  || { cat $(BUILD)/netlists/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# drawn array: one Magic Tcl script writes build/layout/cdac_array.gds (and .mag)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: $(BUILD)/layout/cdac_array.gds

$(BUILD)/layout/cdac_array.gds: layout/cdac_array.tcl
	@mkdir -p $(dir $@)
	@echo "layout cdac_array"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/cdac_array.log 2>&1 \
	  || { cat $(BUILD)/layout/cdac_array.log; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout/cdac_array.log; echo "no $@"; exit 1; }

# one unit extracted alone, with and without a strap (doc/cdac_array.md)
unit-check: layout/unit_check.tcl
	@mkdir -p $(BUILD)/layout/unit
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/unit/magic.log 2>&1 \
	  || { cat $(BUILD)/layout/unit/magic.log; exit 1; }
	$(PYTHON) scripts/unit_check.py $(BUILD)/layout/unit

# picture of the drawn array for the docs (needs KLayout)
plot-layout: $(BUILD)/layout/cdac_array.gds
	klayout -zz -r scripts/plot_cdac_array.py

# controller for co-simulation
rtl: $(BUILD)/rtl/okeweave_cosim.vvp

$(BUILD)/rtl/okeweave_cosim.vvp: $(RTL) benches/cosim/okeweave_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s okeweave_cosim $^

# controller and real-number model in Icarus
model: $(BUILD)/model/model_tb.vvp

$(BUILD)/model/model_tb.vvp: $(RTL) model/okeweave_model.sv model/okeweave_macro.sv model/bench_clocks.sv model/model_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s model_tb $^

# filesource inputs from the case tables
stimulus: $(STIMULI)

$(BUILD)/stimulus/%.src: tests/cases/%.csv okeweave/stimulus.py okeweave/frame.py okeweave/cases.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m okeweave.stimulus $< $@

# modes bench at typical, then its codes against the ideal
sim: all
	signoff sim signoff/okeweave.toml modes --corner tt
	SIGNOFF_DIR=$(BUILD)/signoff/okeweave.sim.modes/spec/modes/tt $(PYTHON) -m okeweave.post codes tests/cases/modes.csv

# block benches at the crossings of the specification's ranges (outside CI)
crossed: all
	$(PYTHON) scripts/crossed_corners.py

# largest voltage across every MOSFET over one N = 4 window at fast (outside CI)
device-voltages: all
	signoff sim signoff/okeweave.toml device_voltages --corner fast

# switch cells against the generated cells they replace, with netgen (outside CI)
compare-switches:
	$(PYTHON) scripts/compare_switches.py

# controller through the stock OpenROAD flow into build/flow (doc/flow.md)
flow:
	$(PYTHON) flow/flow.py

# controller logic bench and reset test on the RTL and the synthesised netlist, into build/logic
logic:
	$(PYTHON) benches/logic.py

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cdac_array.toml
	signoff run signoff/crossed.toml
	signoff run signoff/okeweave.toml

check: all test signoff

# datasheet plots from the last signoff run of signoff/okeweave.toml, with the
# driver and comparator power from their own benches at typical (outside CI)
datasheet: all
	signoff sim signoff/okeweave.toml switch_power comparator_timing --corner tt --out $(BUILD)/datasheet
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/okeweave --blocks $(BUILD)/datasheet/spec

clean:
	rm -rf $(BUILD) spec
