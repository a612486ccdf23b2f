# puma-charge build

BUILD := build/logic
KIT_CELLS := /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice

RTL := rtl/puma_logic.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: all build logic-cosim logic-netlist logic-test test deps demo clean

all: build

build: logic-cosim logic-netlist

logic-cosim: $(BUILD)/puma_logic.vvp

logic-netlist: $(BUILD)/puma_logic_cells.spice

$(BUILD)/puma_logic.vvp: rtl/puma_logic_cosim.sv $(RTL) | $(BUILD)
	$(IVERILOG) -s puma_logic_cosim -o $@ $^

$(BUILD)/puma_logic_synth.json: $(RTL) tools/synth_logic.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) OUT=$(BUILD)/puma_logic_synth yosys -q -l $(BUILD)/synth.log -c tools/synth_logic.tcl

$(BUILD)/puma_logic_cells.spice: $(BUILD)/puma_logic_synth.json tools/cells_netlist.py spice/puma_logic_cosim.spice
	python3 tools/cells_netlist.py $< $(CELL_SPICE) spice/puma_logic_cosim.spice $@

$(BUILD)/tb_puma_logic.vvp: tests/logic/tb_puma_logic.sv $(RTL) | $(BUILD)
	$(IVERILOG) -s tb_puma_logic -o $@ $^

logic-test: $(BUILD)/tb_puma_logic.vvp
	vvp -n $<

# tests of the project's own code: measurement, trim and the logic's testbench
test: deps build
	build/venv/bin/python -m pytest -q tests
	$(MAKE) -s logic-test

deps:
	bash .ci/install

# the channel converting 4, 0, 2, 6 and 0 pC at typical, with its plot
demo: deps build
	signoff sim signoff/puma.toml channel --corner typical
	build/venv/bin/python tools/plot_channel.py build/signoff/puma.sim.channel/spec/channel/typical/channel.dat build/channel_typical.png

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
