# hydrotrim build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ht_sample_switch ht_cdac ht_comparator ht_loop_clock ht_track_clock
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt_1v80_27
CROSSINGS := ss_1v71_m40,ff_1v71_85,ss_1v89_m40,ff_1v89_85_rc_high,ss_1v71_m40_rc_low
SEED ?= 1

.PHONY: all netlists logic flow routed-adc layout check-corner adc-typ trim dac-sigma cputime tolerance-case shortclock-sweep clocks crossings plots model-fft sine-sinad model-fft-half-delay model-fft-short-delay model-fault test signoff check clean

all: netlists logic layout

netlists: $(NETLISTS)

logic: build/logic/ht_sar_logic.spice

# netlist one leaf schematic
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

layout: build/layout/ht_comparator.gds

# draw the comparator in Magic
build/layout/ht_comparator.gds: layout/ht_comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/ht_comparator.tcl </dev/null >ht_comparator.log 2>&1
	@grep '^ht_comparator: ' build/layout/ht_comparator.log
	@test -f $@ || { echo "error: Magic wrote no layout (see build/layout/ht_comparator.log)"; exit 1; }

# synthesize the conversion logic
build/logic/ht_sar_logic.v: rtl/ht_sar_logic.sv flow/synth.tcl
	@mkdir -p build/logic
	yosys -q -c flow/synth.tcl >build/logic/synth.log 2>&1 || { echo "error: synthesis failed (see build/logic/synth.log)"; exit 1; }

build/logic/ht_sar_logic.spice: build/logic/ht_sar_logic.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py $< $@

# place and route the logic and time it at the slow and fast Liberty corners
flow:
	$(PYTHON) benches/flow.py

# the routed logic with its wiring in place of the synthesized one, one adc run at typical
ROUTED := build/flow/results/sky130hd/ht_sar_logic/base

$(ROUTED)/6_final.v $(ROUTED)/6_final.spef: rtl/ht_sar_logic.sv flow/orfs/config.mk flow/ht_sar_logic.sdc flow/post_cts.tcl
	$(PYTHON) benches/flow.py

build/logic-routed/ht_sar_logic.spice: $(ROUTED)/6_final.v $(ROUTED)/6_final.spef flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py --spef $(ROUTED)/6_final.spef $(ROUTED)/6_final.v $@

routed-adc: all build/logic-routed/ht_sar_logic.spice
	@status=0; HT_LOGIC_NETLIST=$(abspath build/logic-routed/ht_sar_logic.spice) \
	  signoff sim signoff/hydrotrim.toml adc --corner tt_1v80_27 -j 1 --out build/routed-adc \
	  >build/routed-adc.log 2>&1 || status=1; cat build/routed-adc.log; \
	  run=build/routed-adc/spec/adc/tt_1v80_27; \
	  grep -q 'logic-routed/ht_sar_logic.spice' $$run/adc0.sp || { echo "error: the adc deck did not take the routed logic"; exit 1; }; \
	  cat $$run/command.log; exit $$status

# check a corner name against the locked list
check-corner:
	@$(PYTHON) -c 'import sys, tomllib; names = [c["name"] for c in tomllib.load(open("signoff/hydrotrim.limits.toml", "rb"))["corner"]]; \
	  sys.exit(0) if "$(CORNER)" in names else sys.exit("error: unknown corner $(CORNER); the corners are " + ", ".join(names))'

# convert the 32 DC inputs at typical, in decks of four run side by side and reported as each ends
ADC_JOBS ?= 4
ADC_TYP := build/adc-typ/spec/adc/tt_1v80_27/command.log
adc-typ: all
	@rm -rf build/adc-typ; mkdir -p build
	@HT_ADC_DECK_CODES=4 HT_ADC_JOBS=$(ADC_JOBS) signoff sim signoff/hydrotrim.toml adc --corner tt_1v80_27 \
	  --out build/adc-typ >build/adc-typ.log 2>&1 & sim=$$!; \
	  while [ ! -f $(ADC_TYP) ] && kill -0 $$sim 2>/dev/null; do sleep 2; done; \
	  if [ -f $(ADC_TYP) ]; then tail -n +1 --pid=$$sim -f $(ADC_TYP); fi; \
	  wait $$sim; status=$$?; cat build/adc-typ.log; \
	  test -f $(ADC_TYP) || { echo "error: the adc bench left no log"; exit 1; }; \
	  grep -q '^dc_error_lsb = ' $(ADC_TYP) || { echo "error: the adc bench failed"; exit 1; }; exit $$status

# trim one comparator seed at one corner
trim: all check-corner
	@case "$(SEED)" in ''|*[!0-9]*|0) echo "error: SEED must be a whole number from 1"; exit 2;; esac
	signoff sim signoff/hydrotrim.toml trim --corner $(CORNER) --samples $$(( $(SEED) < 2 ? 2 : $(SEED) )) >build/trim.log
	@log=build/signoff/hydrotrim.sim.trim/spec/trim/$(CORNER)_sample_$(SEED)/command.log; \
	  test -f $$log || { cat build/trim.log; echo "error: no trim run for seed $(SEED)"; exit 1; }; \
	  grep -E '^(offset_before_mv|offset_after_mv|code|code_27c|drift_m40_mv|drift_85_mv) = ' $$log || \
	  { cat $$log; echo "error: the trim run failed"; exit 1; }

# spread of every DAC bit over 20 mismatch seeds
dac-sigma: all
	signoff sim signoff/hydrotrim.toml dac_caps --corner tt_1v80_27 --samples 20 --out build/dac-sigma >build/dac-sigma.log
	$(PYTHON) benches/dac_sigma.py build/dac-sigma/spec/dac_caps

# time two conversions at typical and slow
cputime: all
	signoff sim signoff/hydrotrim.toml cputime --corner tt_1v80_27,ss_1v71_m40 -j 2 --out build/cputime
	@for corner in tt_1v80_27 ss_1v71_m40; do echo "== $$corner"; cat build/cputime/spec/cputime/$$corner/command.log; done

# repeat the code 513 that a loose reltol got wrong
tolerance-case: all
	signoff sim signoff/hydrotrim.toml tolerance --corner tt_1v80_27 --out build/tolerance >build/tolerance.log
	@cat build/tolerance/spec/tolerance/tt_1v80_27/command.log

# sweep the early clk falling edge across a slow conversion
EARLY_FALLS := 10 65 120 175 230
SWEEP_JOBS ?= 5
shortclock-sweep: all
	signoff sim signoff/hydrotrim.toml shortclock --corner ss_1v71_m40 -j $(SWEEP_JOBS) --out build/shortclock-sweep \
	  --at early_fall_ns=$(shell echo $(EARLY_FALLS) | tr ' ' ',') >build/shortclock-sweep.log
	@for log in build/shortclock-sweep/spec/shortclock/*/command.log; do echo "== $$log"; \
	  grep -E '^(early clk|conversion|eoc_edges|track_ns|error_lsb|cpu_s)' $$log; done

# loop clock, track clock and logic at one corner of benches/crossings.toml
clocks: all
	@mkdir -p build
	@status=0; signoff sim benches/crossings.toml clocks --corner $(CORNER) --out build/clocks-$(CORNER) \
	  >build/clocks-$(CORNER).log 2>&1 || status=1; cat build/clocks-$(CORNER).log; exit $$status

# block benches once at each crossing of the supply, temperature and passive ranges
crossings: all
	@mkdir -p build/crossings
	@status=0; for bench in switch_settle dac_caps dac_settle cmp_timing trim_steps clocks; do \
	  echo "== $$bench at $(CROSSINGS)"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench \
	    >build/crossings/$$bench.log 2>&1 || status=1; cat build/crossings/$$bench.log; \
	done; exit $$status

# datasheet plots and tables from a run folder, the model's too unless MODEL_RUN names another
MODEL_RUN ?= $(RUN)
plots:
	@test -n "$(RUN)" || { echo "error: give the run folder, as in make plots RUN=build/signoff/hydrotrim"; exit 2; }
	$(PYTHON) doc/plots/conversion.py $(RUN)
	$(PYTHON) doc/plots/trim_offset.py $(RUN)
	$(PYTHON) doc/plots/datasheet_table.py $(RUN) --output doc/datasheet_table.md
	$(PYTHON) doc/plots/spectrum.py $(MODEL_RUN)
	$(PYTHON) doc/plots/linearity.py $(MODEL_RUN)

# model SNDR, SFDR, DNL and INL at typical, on the nominal circuit unless MODEL_SAMPLES is 2 or more
MODEL_SAMPLES ?= 0
MODEL_FIGURES := '^(block_cpu_s|sndr_db|sfdr_db|dnl_lsb|inl_lsb|missing_codes|cpu_s) = '
model-fft: all
	@status=0; signoff sim signoff/hydrotrim.toml model_fft --corner tt_1v80_27 --samples $(MODEL_SAMPLES) -j 1 \
	  --out build/model-fft >build/model-fft.log 2>&1 || status=1; cat build/model-fft.log; \
	for log in build/model-fft/spec/model_fft/*/command.log; do echo "== $$log"; grep -E $(MODEL_FIGURES) $$log; done; \
	exit $$status

# the 64 samples of the sine bench on transistors and in the model at typical and slow, four decks a
# corner, two at a time
SINE_JOBS ?= 2
sine-sinad: all
	$(PYTHON) benches/sine_sinad.py --out build/sine-sinad --corner tt_1v80_27,ss_1v71_m40 -j $(SINE_JOBS)

# copy the project, apply a patch from tests/ and run model_fft there
# A copy keeps the patch out of the design; the built layout and logic go along with it.
define patched_copy
	rm -rf $(1) && mkdir -p $(1)/build
	git ls-files -z | tar --null -cf - -T - | tar -xf - -C $(1)
	cp -r build/layout build/logic $(1)/build/
	cd $(1) && patch -p1 <$(2) && $(MAKE) --no-print-directory netlists
endef

# the DAC delay halved, or cut to the smallest timing capacitor, over three seeds, at the slow corner
# unless HALF_DELAY_CORNER says otherwise
HALF_DELAY_CORNER ?= ss_1v71_m40
model-fft-half-delay model-fft-short-delay: model-fft-%-delay: all
	$(call patched_copy,build/model-$*-delay,tests/cases/loop_clock_$*_delay.patch)
	@cd build/model-$*-delay && status=0; signoff sim signoff/hydrotrim.toml model_fft --corner $(HALF_DELAY_CORNER) \
	  --samples 3 -j 1 --out build/run >build/run.log 2>&1 || status=1; cat build/run.log; \
	for log in build/run/spec/model_fft/*/command.log; do echo "== $$log"; \
	  grep -E '^(loop:|DAC:)' $$log; grep -E $(MODEL_FIGURES) $$log; done; exit $$status

# the planted DAC fault on the one-seed typical row, against the clean design
model-fault: all
	$(call patched_copy,build/model-fault,tests/faults/dac_bit_half_units.patch)
	@cd build/model-fault && status=0; signoff sim signoff/hydrotrim.toml model_fft --corner tt_1v80_27 \
	  --samples 0 -j 1 --out build/run >build/run.log 2>&1 || status=1; cat build/run.log; \
	grep -E $(MODEL_FIGURES) build/run/spec/model_fft/tt_1v80_27/command.log; exit $$status


test:
	$(PYTHON) -m pytest -q tests

# run every configuration and print what is still open
signoff: all
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
