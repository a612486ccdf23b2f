# puma-charge build

BUILD := build/logic

# kit paths, all under PDK_ROOT
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell
KIT_MODELS := $(KIT)/libs.tech/ngspice/models
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice

RTL := rtl/puma_logic.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: all kit build model logic-cosim logic-netlist logic-test logic-bench flow layout extracted noise-table crossings inject-crossings drift package routed-delays gate-level plots test deps demo clean

all: build

build: kit logic-cosim logic-netlist model layout extracted

# A wrong PDK_ROOT would otherwise show up much later, as Magic's 'invalid command
# name sg13g2::cap_cmim_defaults' or a netlist that can't find its cells.
kit:
	@for path in $(MAGICRC) $(KIT_MODELS) $(KIT_CELLS); do \
		test -e $$path || { echo "kit: no $$path (PDK_ROOT=$(PDK_ROOT) must be the folder that holds ihp-sg13g2)" >&2; exit 1; }; \
	done

logic-cosim: $(BUILD)/puma_logic.vvp

# real-number model of the channel, with the testbench that the model benches drive
MODEL := model/puma_channel_model.sv model/puma_csa_model.sv model/puma_adc_model.sv

model: build/model/puma_model_tb.vvp

build/model/puma_model_tb.vvp: model/puma_model_tb.sv $(MODEL) $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s puma_model_tb -o $@ $^

logic-netlist: $(BUILD)/puma_logic_cells.spice

$(BUILD)/puma_logic.vvp: rtl/puma_logic_cosim.sv $(RTL) | $(BUILD)
	$(IVERILOG) -s puma_logic_cosim -o $@ $^

$(BUILD)/puma_logic_synth.json: $(RTL) tools/synth_logic.tcl | $(BUILD) kit
	LIBERTY=$(LIBERTY) OUT=$(BUILD)/puma_logic_synth yosys -q -l $(BUILD)/synth.log -c tools/synth_logic.tcl

$(BUILD)/puma_logic_cells.spice: $(BUILD)/puma_logic_synth.json tools/cells_netlist.py spice/puma_logic_cosim.spice | kit
	python3 tools/cells_netlist.py $< $(CELL_SPICE) spice/puma_logic_cosim.spice $@

$(BUILD)/tb_puma_logic.vvp: tests/logic/tb_puma_logic.sv tests/logic/tick_reference.svh $(RTL) | $(BUILD)
	$(IVERILOG) -I tests/logic -s tb_puma_logic -o $@ $(filter %.sv,$^)

logic-test: $(BUILD)/tb_puma_logic.vvp
	vvp -n $<

# the logic inside the channel model, with an ideal CSA and DAC (signoff's logic bench);
# compiled on every run, so that a planted fault in the RTL is always seen
# The run takes seconds, so a vvp still running after 2 minutes has hung and fails the bench.
logic-bench: | $(BUILD)
	$(IVERILOG) -I tests/logic -s tb_puma_channel -o $(BUILD)/tb_puma_channel.vvp tests/logic/tb_puma_channel.sv $(MODEL) $(RTL)
	timeout 120 vvp -n $(BUILD)/tb_puma_channel.vvp +params=tests/cases/logic_model.params; status=$$?; \
	[ $$status -ne 124 ] || echo "logic-bench: vvp still running after 2 minutes, run voided" >&2; exit $$status

# placed and routed SAR logic from the stock ORFS flow, with its slack at the slow and fast corners
flow:
	bash flow/run.sh

# drawn cells: Magic places the kit's generators, KLayout adds the resistor markers that Magic leaves out
layout: build/layout/puma_injector.gds build/layout/puma_csa_core.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/mark_resistors.py | kit
	mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@ || { tail -5 $(@D)/$*.log; exit 1; }
	klayout -zz -r layout/mark_resistors.py -rd gds=$@

# extracted CSA core with its fingers merged, for the benches (doc/run_time.rst)
# signoff extract refuses a configuration whose extracted netlist is not there yet,
# so Magic's netlist is taken from a copy of signoff/puma.toml without that key.
MERGED := build/extracted_merged

extracted: $(MERGED)/puma_csa_core.spice

$(MERGED)/puma_csa_core.spice: build/layout/puma_csa_core.gds spice/puma_csa_core.spice signoff/puma.toml tools/merge_fingers.py | kit
	mkdir -p $(@D)
	grep -v '^extracted = ' signoff/puma.toml > $(@D)/magic.toml
	signoff extract $(@D)/magic.toml puma_csa_core --out $(@D)/log --to $(@D)/magic
	python3 tools/merge_fingers.py --multiplier $(@D)/magic/puma_csa_core.spice $@

# enc with every device of the CSA core and the injector listed, on the schematic (outside CI)
CORNERS := typical slow_cold slow_hot fast_hot

noise-table: build
	mkdir -p build/noise_table
	python3 tools/noise_table.py deck bench/enc.sp build/noise_table/enc.sp
	sed 's#^deck = "bench/enc.sp"#deck = "build/noise_table/enc.sp"#' signoff/puma.toml > build/noise_table/puma.toml
	grep -q '^deck = "build/noise_table/enc.sp"' build/noise_table/puma.toml
# signoff sim also exits non-zero where the enc row is missed, so a corner fails here
# only when its run printed no total; the table step then checks every figure.
	for corner in $(CORNERS); do \
		echo "noise-table: enc at $$corner, about 5 minutes"; \
		signoff sim build/noise_table/puma.toml enc --schematic --samples 0 --corner $$corner --out build/noise_table/$$corner > build/noise_table/$$corner.txt; \
		grep -q '^enc_e = ' build/noise_table/$$corner/spec/enc/$$corner/run.log \
			|| { tail -5 build/noise_table/$$corner.txt; exit 1; }; \
	done
	python3 tools/noise_table.py table build/noise_table $(CORNERS) > build/noise_table/table.md
	cat build/noise_table/table.md

# each block's shortest bench at the crossings of bench/crossings.toml, and the
# channel where 4 pC comes closest to full scale (outside CI)
CROSSINGS := slow_cold_high fast_hot_low slow_fast_caps fast_slow_caps
CROSSING_BENCHES := stability settle sample comparator

CROSSINGS_TOML := build/outside_crossings/crossings.toml

crossings: build $(CROSSINGS_TOML)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS_TOML) $$bench --samples 0 --corner $$corner --out build/outside_crossings/$$bench-$$corner | grep "^$$bench\|^row" ; \
	done; done
	signoff sim $(CROSSINGS_TOML) channel --samples 0 --corner slow_fast_caps --out build/outside_crossings/channel | grep "^channel\|^row"

# settle with ngspice's transient operating point turned off
# When gmin and source stepping both fail, ngspice quietly runs a 10 us transient
# instead, which leaves the CSA's rhigh gate filters (tens of us) short of their DC
# levels. A failed operating point then voids the run rather than giving a figure.
$(CROSSINGS_TOML): bench/crossings.toml bench/settle.sp signoff/puma.toml
	mkdir -p $(@D)
	sed '0,/^set num_threads=1$$/s//&\noptran 1 1 1 0 1u 0/' bench/settle.sp > $(@D)/settle.sp
	grep -q '^optran ' $(@D)/settle.sp
	sed 's#^deck = "bench/settle.sp"#deck = "$(@D)/settle.sp"#' signoff/puma.toml > $(@D)/puma.toml
	grep -q '^deck = "$(@D)/settle.sp"' $(@D)/puma.toml
	sed 's#^include = "signoff/puma.toml"#include = "$(@D)/puma.toml"#' bench/crossings.toml > $@

# inject at the supply, temperature and process crossings that the locked corners leave
# out (outside CI, about 6 CPU-minutes a corner)
INJECT_CROSSINGS := typical_low_cold,typical_low_hot,typical_high_cold,typical_high_hot,slow_high_cold,slow_high_hot,fast_low_cold,fast_low_hot,fast_high_cold

inject-crossings: build
	signoff sim bench/inject_crossings.toml inject --samples 0 --corner $(INJECT_CROSSINGS) -j 4 --out build/outside_inject | grep "^inject\|^row"

# pedestal at the vpre of the typical trim, at other temperatures and corners (outside CI)
DRIFT_RUNS := typical:temp=27 typical:temp=0 typical:temp=85 slow_cold slow_hot

drift: build
	mkdir -p build/outside_drift
	signoff sim signoff/puma.toml channel --samples 0 --corner typical --out build/outside_drift/trim > build/outside_drift/trim.txt
	grep "^channel" build/outside_drift/trim.txt
	vpre=$$(grep -o "vpre_v=[0-9.e+-]*" build/outside_drift/trim.txt | cut -d= -f2); \
	test -n "$$vpre" || { echo "no vpre_v from the typical trim"; exit 1; }; \
	for run in $(DRIFT_RUNS); do \
		corner=$${run%%:*}; at="--at vpre_fixed=$$vpre"; \
		case $$run in *:*) at="$$at --at $${run#*:}";; esac; \
		signoff sim bench/drift.toml drift --samples 0 --corner $$corner $$at --out build/outside_drift/$$(echo $$run | tr ':=' '--') | grep "^drift" ; \
	done

# adc with the references through a test chip's package, bare and with the test chip's
# network beside the macro, against the 10 ohm of the reference buffer (outside CI); each
# copy also writes the reference nodes at the die, unlinearized so that ringing between
# the 0.1 ns points stays visible, to refs.dat
PACKAGE_CORNERS := slow_cold,fast_hot
PACKAGE_SETUPS := buffer:0 package:1 testchip:2
PACKAGE_NODES := v(vrefp) v(vrefn) v(vcm) v(xdac.vrp) v(xdac.vrn) v(top) v(cmp_strobe) v(xdac.wn)

package: build
	mkdir -p build/outside_package
	for setup in $(PACKAGE_SETUPS); do \
		name=$${setup%%:*}; \
		sed 's#^\.include bench/sources.inc#&\n.param ref_package='$${setup#*:}'#; s#^\.control#.save $(PACKAGE_NODES)\n&#; s#^linearize#set wr_singlescale\nset wr_vecnames\nwrdata refs.dat $(PACKAGE_NODES)\n&#' bench/adc.sp > build/outside_package/adc_$$name.sp ; \
		grep -q '^wrdata refs.dat' build/outside_package/adc_$$name.sp || exit 1; \
		sed "s#^deck = \"bench/adc.sp\"#deck = \"build/outside_package/adc_$$name.sp\"#" bench/adc.toml > build/outside_package/$$name.toml ; \
		grep -q "adc_$$name.sp" build/outside_package/$$name.toml || exit 1; \
	done
	for setup in $(PACKAGE_SETUPS); do \
		name=$${setup%%:*}; \
		signoff sim build/outside_package/$$name.toml adc --samples 0 --corner $(PACKAGE_CORNERS) -j 2 --out build/outside_package/$$name | grep "^adc" || exit 1; \
	done

# channel, adc and inject with the routed logic's delays from the clk pin at the slow
# corner, in place of the bridges' 0.45 ns and 0.5 ns (outside CI)
ROUTED_CORNERS := slow_cold,slow_hot
ROUTED_BENCHES := channel adc inject

routed-delays: build
	mkdir -p build/outside_routed
	python3 tools/routed_delays.py spice/puma_logic_cosim.spice build/outside_routed/puma_logic_cosim.spice
	for deck in $(ROUTED_BENCHES); do \
		sed 's#^\.include spice/puma_logic_cosim.spice#.include build/outside_routed/puma_logic_cosim.spice#' bench/$$deck.sp > build/outside_routed/$$deck.sp ; \
		grep -q '^\.include build/outside_routed/puma_logic_cosim.spice' build/outside_routed/$$deck.sp || { echo "routed-delays: no cosim include in bench/$$deck.sp"; exit 1; } ; \
	done
	sed 's#^deck = "bench/\(channel\|inject\)\.sp"#deck = "build/outside_routed/\1.sp"#' signoff/puma.toml > build/outside_routed/puma.toml
	sed 's#^include = "signoff/puma.toml"#include = "build/outside_routed/puma.toml"#; s#^deck = "bench/adc\.sp"#deck = "build/outside_routed/adc.sp"#' bench/adc.toml > build/outside_routed/adc.toml
	test $$(cat build/outside_routed/puma.toml build/outside_routed/adc.toml | grep -c '^deck = "build/outside_routed/') -eq $(words $(ROUTED_BENCHES))
	signoff sim build/outside_routed/adc.toml $(ROUTED_BENCHES) --samples 0 --corner $(ROUTED_CORNERS) -j 2 --out build/outside_routed/run > build/outside_routed/run.txt || { tail -20 build/outside_routed/run.txt; exit 1; }
	grep "^channel\|^adc\|^inject" build/outside_routed/run.txt

# the routed logic in Icarus with its SDF at the slow and fast corners, against the
# tick table, with glitches on the gated controls counted (outside CI)
GATE := build/gate_level
FLOW_RESULTS := build/flow/results/ihp-sg13g2/puma_logic/base
GATE_CORNERS := slow fast
GATE_IVERILOG := iverilog -g2012 -gspecify -ginterconnect -DGATE_LEVEL -I tests/logic -I $(GATE) -s tb_puma_gates

gate-level:
	test -s $(FLOW_RESULTS)/6_final.v -a -s build/flow/slow.sdf -a -s build/flow/fast.sdf || bash flow/run.sh
	mkdir -p $(GATE)
	python3 tools/gate_level.py cells $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(GATE)/sg13g2_stdcell.v
	python3 tools/gate_level.py probes $(FLOW_RESULTS)/6_final.v $(LIBERTY) $(GATE)/probes.svh
	$(IVERILOG) -I tests/logic -s tb_puma_gates -o $(GATE)/tb_rtl.vvp tests/logic/tb_puma_gates.sv $(RTL)
	vvp -n $(GATE)/tb_rtl.vvp > $(GATE)/rtl.log || { tail -20 $(GATE)/rtl.log; exit 1; }
	grep '^\(codes\|glitches\|mismatches\)' $(GATE)/rtl.log | sed 's/^/rtl: /'
	for corner in $(GATE_CORNERS); do \
		case $$corner in slow) select=max ;; fast) select=min ;; esac; \
		python3 tools/gate_level.py sdf $(FLOW_RESULTS)/6_final.v build/flow/$$corner.sdf $(GATE)/$$corner.sdf || exit 1; \
		$(GATE_IVERILOG) -T$$select -o $(GATE)/tb_$$corner.vvp tests/logic/tb_puma_gates.sv $(FLOW_RESULTS)/6_final.v \
			$(GATE)/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v > $(GATE)/compile_$$corner.log 2>&1 \
			|| { grep -v 'Timing checks are not supported' $(GATE)/compile_$$corner.log | head -20; exit 1; }; \
		vvp -n $(GATE)/tb_$$corner.vvp +sdf=$(GATE)/$$corner.sdf > $(GATE)/$$corner.log 2>&1; status=$$?; \
		if grep -q 'SDF\|VPI\|Unable' $(GATE)/$$corner.log; then \
			grep 'SDF\|VPI\|Unable' $(GATE)/$$corner.log | head -10; echo "gate-level: SDF not taken at $$corner"; exit 1; \
		fi; \
		grep '^\(latest_change_ns\|gate_margin_ns\|codes\|glitches\|mismatches\)' $(GATE)/$$corner.log | sed "s/^/$$corner: /"; \
		test $$status -eq 0 || { grep 'GLITCH\|MISMATCH\|FATAL' $(GATE)/$$corner.log | head -20; exit 1; }; \
	done

# the datasheet's plots from finished signoff sim runs (outside CI), for example
#   make plots DNL_RUN=build/other_dnl_run
# DNL_OPTIONS=--partial plots a dnl run around samples that gave no value, and names them
LINEARITY_RUN ?= build/sheet_linearity
DNL_RUN ?= build/m_dnl30
ENC_RUN ?= build/sheet_enc
DNL_OPTIONS ?=
PYTHON := build/venv/bin/python

plots:
	$(PYTHON) tools/plot_transfer.py $(LINEARITY_RUN) doc/transfer_inl.png
	$(PYTHON) tools/plot_dnl.py $(DNL_RUN) doc/dnl_histogram.png $(DNL_OPTIONS)
	$(PYTHON) tools/plot_enc.py $(ENC_RUN) doc/enc_corners.png

# tests of the project's own code: measurement, trim and the logic's testbench
test: kit deps build
	build/venv/bin/python -m pytest -q tests
	$(MAKE) -s logic-test

deps:
	bash .ci/install

# the channel converting 0 pC for the trim, then 4, 0, 2, 6 and 0 pC at typical, with its plot
DEMO_RUN := build/signoff/puma.sim.channel/spec/channel/typical

demo: kit deps build
	@echo "demo: the channel bench at typical takes about 8 minutes on one core and prints every code"
	$(PYTHON) tools/follow_run.py $(DEMO_RUN)/run.log -- signoff sim signoff/puma.toml channel --corner typical
	$(PYTHON) tools/plot_channel.py $(DEMO_RUN)/channel.dat build/channel_typical.png

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
