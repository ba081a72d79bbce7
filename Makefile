# hydrotrim build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ht_sample_switch ht_cdac ht_comparator ht_loop_clock ht_track_clock
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt_1v80_27
SEED ?= 1

.PHONY: all netlists logic adc-typ trim test signoff check clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/logic/ht_sar_logic.spice

# netlist one leaf schematic
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# synthesize the conversion logic
build/logic/ht_sar_logic.v: rtl/ht_sar_logic.sv flow/synth.tcl
	@mkdir -p build/logic
	yosys -q -c flow/synth.tcl >build/logic/synth.log 2>&1 || { echo "error: synthesis failed (see build/logic/synth.log)"; exit 1; }

build/logic/ht_sar_logic.spice: build/logic/ht_sar_logic.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py $< $@

clean:
	rm -rf build
