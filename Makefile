.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := comparator dac_array dac_switch cm_switch hold_cap bias_ref ref_buffer ref_divider
NETLISTS := $(CELLS:%=build/cells/%.spice)
SUBCKTS := $(CELLS:%=build/cells/%.subckt.spice)

.PHONY: all netlists cosim layout plots decks convert logic flow logic_edges logic_gates check test crossings spacing codes clean
.PHONY: limited diagnostic equality settings steps comparator_seeds comparator_check robustness
.PHONY: build/tests/gates_routed_tb

all: netlists cosim layout convert

netlists: $(NETLISTS) $(SUBCKTS)

# xschem wants a .xschem folder in HOME, and parallel runs need the in-memory undo
build/cells/%.spice: cells/%.sch cells/sym/nfet.sym cells/sym/pfet.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist $@ has no subckt $*"; rm -f $@; exit 1; }

# each leaf also as a plain subcircuit (xschem comments out its .subckt and .ends), for
# decks that include it where it is no cell: hold_cap in the array's own configuration,
# and the real cells of the measurement cases
build/cells/%.subckt.spice: build/cells/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# the kit's Verilog of its standard cells, for the clock gate in sar_control
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_VERILOG := $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
VERILATOR_KIT := --timescale 1ns/1ps -Wno-SPECIFYIGN $(CURDIR)/rtl/kit_cells.vlt

# vlnggen names its library after the first .v file, the kit's cells
cosim: build/cosim/pavoc_cosim.so

build/cosim/pavoc_cosim.so: rtl/pavoc_cosim.sv rtl/sar_control.sv rtl/kit_cells.vlt
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module pavoc_cosim $(VERILATOR_KIT) \
	  $(CURDIR)/rtl/pavoc_cosim.sv $(CURDIR)/rtl/sar_control.sv $(KIT_VERILOG) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	mv build/cosim/sg13g2_stdcell.so $@

# the drawn blocks, each from one Magic script with the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := dac_array comparator
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 \
	  || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }

# Copies of the kit's PSP 103.6, each from a patch in kit/ on the kit's source, built with the
# kit's own compiler flags into a view of the kit (PDK_ROOT=build/kit_NAME) whose other files
# link to the kit. The sign-off keeps the kit's build.
KIT := $(PDK_ROOT)/ihp-sg13g2
VIEW_OSDI := ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
LIMITED_KIT := $(CURDIR)/build/kit_limited

limited: build/kit_limited/$(VIEW_OSDI)

build/kit_%/$(VIEW_OSDI): kit/psp103_%.patch
	@rm -rf build/kit_$* && mkdir -p build/kit_$*/ihp-sg13g2/libs.tech/ngspice/osdi
	@cp -r $(KIT)/libs.tech/verilog-a/psp103 build/kit_$*/psp103
	patch -s -d build/kit_$*/psp103 -p1 < $<
	@for entry in $(KIT)/* $(KIT)/libs.tech/* $(KIT)/libs.tech/ngspice/* $(KIT)/libs.tech/ngspice/.spiceinit \
	    $(KIT)/libs.tech/ngspice/osdi/*; do \
	  path=$${entry#$(KIT)/}; \
	  case $$path in \
	    libs.tech|libs.tech/ngspice|libs.tech/ngspice/osdi|libs.tech/ngspice/osdi/psp103.osdi) ;; \
	    *) ln -s $$entry build/kit_$*/ihp-sg13g2/$$path ;; \
	  esac; \
	done
	cd build/kit_$*/psp103 && openvaf-r -D__NGSPICE__ --target_cpu generic -o $(CURDIR)/$@ psp103.va > ../openvaf.log 2>&1 \
	  || { tail -20 ../openvaf.log; exit 1; }

# the datasheet's pictures, committed; CI does not draw them. The curves come from the
# finished signoff run of pavoc.toml in PLOT_RUN, which PLOT_NAME names in their titles.
PYTHON_EXE ?= python3
PLOT_RUN ?= build/signoff/pavoc
PLOT_NAME ?= run of $(shell git describe --always --dirty)

build/plot_env/bin/python:
	python3 -m venv build/plot_env
	build/plot_env/bin/pip install --quiet matplotlib numpy

plots: $(DRAWN:%=build/gds/%.gds) build/plot_env/bin/python
	$(foreach block,$(DRAWN),$(PYTHON_EXE) layout/plot_layout.py $(block) build/gds/$(block).gds doc/$(block).png &&) true
	build/plot_env/bin/python doc/plots.py $(PLOT_RUN) "$(PLOT_NAME)"

# the decks of many conversions are committed beside their generator
decks:
	python3 benches/codes.py codes > benches/codes.sp
	python3 benches/codes.py steps > benches/steps.sp

# the eight levels at the typical corner, ending with their codes and the rows
convert: netlists cosim layout
	@echo "convert at tt: the whole ADC on transistors from reset (code 0, a full-scale step, then the levels"
	@echo "downwards), then its block runs and the same levels on the model; about 20 minutes on one core,"
	@echo "with its log in build/convert.log"
	@signoff sim -j 1 --out build/convert signoff/pavoc.toml convert --corner tt > build/convert.log 2>&1; \
	status=$$?; python3 benches/levels_table.py build/convert build/convert.log || status=1; exit $$status

# sar_control in Icarus around the real-number model at its nominal parameters, with the reset test.
# Icarus has no support for some specify paths of other cells in the kit's file, and says so.
LOGIC_PARAMETERS := tests/cases/model_nominal.par

build/tests/sar_control_tb: rtl/sar_control.sv model/pavoc_model.sv tests/sar_control_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^ $(KIT_VERILOG) 2> $@.log || { grep -v 'sorry: ifnone' $@.log; exit 1; }

logic: build/tests/sar_control_tb $(LOGIC_PARAMETERS)
	@timeout 300 vvp -n $< +model_parameters=$(LOGIC_PARAMETERS) | tee build/tests/sar_control_tb.log | grep -v '^\$$finish\|finish called'

# sar_control through the stock OpenROAD flow in build/flow, figures on stdout
flow:
	@flow/run.sh

# Reset and pd on a rising clock edge, changed in one assignment with the clock, on the RTL
# and on the routed netlist of make flow with the kit's cell models
ROUTED := build/flow/results/ihp-sg13g2/sar_control/base/6_final.v
GATE_RUN = @timeout 300 vvp -n $< > $<.out; status=$$?; cat $<.out | grep -v '^\$$finish\|finish called'; \
	  [ $$status -eq 0 ] || { echo "$< stopped with status $$status"; exit 1; }; \
	  grep -qE '^[0-9]+ passed, 0 failed$$' $<.out || { echo "$< did not pass"; exit 1; }

build/tests/gates_rtl_tb: rtl/sar_control.sv tests/sar_control_gates_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^ $(KIT_VERILOG) 2> $@.log || { grep -v 'sorry: ifnone' $@.log; exit 1; }

build/tests/gates_routed_tb: tests/sar_control_gates_tb.sv
	@test -s $(ROUTED) || { echo "no routed netlist $(ROUTED), run make flow"; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(ROUTED) $^ $(KIT_VERILOG) 2> $@.log || { grep -v 'sorry: ifnone' $@.log; exit 1; }

logic_edges: build/tests/gates_rtl_tb
	$(GATE_RUN)

logic_gates: build/tests/gates_routed_tb
	$(GATE_RUN)

# a listed miss in tests/known_misses is printed and does not fail the check
check: build/tests/sar_control_tb $(LOGIC_PARAMETERS) netlists cosim logic_edges
	@for cell in comparator dac_switch cm_switch hold_cap bias_ref ref_buffer ref_divider; do \
	  netlist=build/cells/$$cell.spice; list=tests/cases/$$cell.devices; \
	  [ -s $$netlist ] || { echo "$$cell: no netlist $$netlist"; status=1; continue; }; \
	  [ -s $$list ] || { echo "$$cell: no device list $$list"; status=1; continue; }; \
	  awk '/^[^*.]/ { line = $$1; for (i = 2; i <= NF && $$i !~ /=/; i++) line = line " " $$i; \
	    for (; i <= NF; i++) if ($$i ~ /^[wl]=/) line = line " " $$i; print line }' $$netlist | \
	  awk -v cell=$$cell 'NR == FNR && NF == 0 { next } \
	    NR == FNR { $$1 = $$1; if ($$1 in want) { print cell ": device " $$1 " listed twice"; bad = 1 } want[$$1] = $$0; next } \
	    $$1 in have { print cell ": device " $$1 " twice in the netlist"; bad = 1 } { have[$$1] = $$0 } \
	    END { for (name in want) if (!(name in have)) { print cell ": device " name " missing from the netlist"; bad = 1 } \
	      else if (want[name] != have[name]) { print cell ": device " name " is " have[name] ", listed as " want[name]; bad = 1 } \
	    for (name in have) if (!(name in want)) { print cell ": device " name " in the netlist is not listed"; bad = 1 } \
	    exit bad }' $$list - || status=1; \
	done; exit $${status:-0}
	@for deck in codes steps; do \
	  python3 benches/codes.py $$deck | cmp -s - benches/$$deck.sp || { echo "benches/$$deck.sp differs from its generator"; exit 1; }; \
	done
	verilator --lint-only -Wall $(VERILATOR_KIT) --top-module sar_control rtl/sar_control.sv $(KIT_VERILOG)
	verilator --lint-only -Wall $(VERILATOR_KIT) --top-module pavoc_cosim rtl/pavoc_cosim.sv rtl/sar_control.sv $(KIT_VERILOG)
	@timeout 300 vvp -n $< +model_parameters=$(LOGIC_PARAMETERS) > build/tests/sar_control_tb.log; \
	  grep '^FAIL' build/tests/sar_control_tb.log | grep -v -F -f tests/known_misses > build/tests/new_misses || true; \
	  grep '^FAIL' build/tests/sar_control_tb.log | grep -F -f tests/known_misses | sed 's/^/known miss: /' || true; \
	  grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/tests/sar_control_tb.log || { echo "the logic testbench did not finish"; exit 1; }; \
	  if [ -s build/tests/new_misses ]; then cat build/tests/new_misses; exit 1; fi
	timeout 900 python3 tests/logic_modes.py
	timeout 1200 python3 tests/bench_cases.py --jobs 2
	timeout 300 python3 tests/model_cases.py
	@echo "the comparator alone through 50 decisions at tt, ss_cold and ff_hot, limited copy of PSP:"
	@timeout 600 $(MAKE) --no-print-directory comparator_check

# The routed netlist that the flow bench leaves in build/flow then takes the reset and pd on
# a clock edge, in place of the whole-circuit case that the co-simulation loses.
test: netlists cosim layout check
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo "reset and pd on clock edges, routed netlist:"; \
	$(MAKE) --no-print-directory logic_gates || status=1; \
	echo "open items in signoff/pending:"; grep -v '^#' signoff/pending | sed '/^$$/d'; \
	exit $${status:-0}

# crossings of the supply, temperature and passive ranges, one nominal run each, never run by CI.
# The runs outside CI go seven side by side, one run folder and one ngspice thread each.
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
ALL_CORNERS := tt ss_cold ff_hot $(CROSSINGS)
CROSSING_BENCHES ?= offset buffer_loop bias_start wake convert model
RUN_JOBS ?= 7
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench)/%.log))

crossings: netlists cosim layout
	@rm -f $(CROSSING_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(CROSSING_LOGS)
	python3 signoff/crossings/table.py build/crossings > build/crossings/results.md
	@cat build/crossings/results.md

# full-scale steps between conversions at every corner and crossing, for the datasheet's
# start spacing, never run by CI
SPACING_LOGS := $(ALL_CORNERS:%=build/crossings/spacing/%.log)

spacing: netlists cosim layout
	@rm -f $(SPACING_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(SPACING_LOGS)
	python3 signoff/crossings/table.py build/crossings $(ALL_CORNERS) > build/crossings/spacing.md
	@cat build/crossings/spacing.md

# One bench at one corner, each run in its own out folder (build/GROUP/BENCH/CORNER), so parallel
# runs share no build/signoff folder. Runs outside the sign-off take the limited copy of PSP; the
# equality runs take the kit's build beside it. A failed run is kept in its log and does not stop
# the others. A group seed_N runs the comparator_steps deck of that seed, and a group setting_NAME
# the copy of a bench's deck with that setting changed.
RUN_KIT = $(LIMITED_KIT)
RUN_SAMPLES = --samples 0
RUN_GROUP = $(firstword $(subst /, ,$*))
RUN_VARS = $(if $(filter seed_%,$(RUN_GROUP)),-D steps_deck=$(RUN_GROUP)) \
  $(if $(filter setting_%,$(RUN_GROUP)),-D setting=$(RUN_GROUP:setting_%=%))
build/equality/kit/%.log: RUN_KIT = $(PDK_ROOT)
build/equality/%.log: RUN_SAMPLES =
build/checks/%.log: RUN_VARS = -D steps_deck=check
DIAGNOSTIC_CORNER ?= ff_hot
DIAGNOSTIC_SEED ?= 1
build/diagnostic/%.log: RUN_KIT = $(if $(filter kit,$(RUN_GROUP)),$(PDK_ROOT),$(CURDIR)/build/kit_$(RUN_GROUP))
build/diagnostic/%.log: RUN_VARS = -D steps_deck=seed_$(DIAGNOSTIC_SEED)

define bench_run
	@mkdir -p $(@D)
	@echo "$(notdir $(*D)) at $(*F) with $(RUN_KIT)"
	@start=$$(date +%s); commit=$$(git describe --always --dirty); \
	PDK_ROOT=$(RUN_KIT) signoff sim -j 1 $(RUN_SAMPLES) $(RUN_VARS) --out $(basename $@) signoff/crossings/pavoc.toml \
	  $(notdir $(*D)) --corner $(*F) > $@.part 2>&1; \
	echo "crossing_exit = $$?" >> $@.part; \
	echo "crossing_seconds = $$(( $$(date +%s) - start ))" >> $@.part; \
	echo "crossing_commit = $$commit" >> $@.part; \
	echo "crossing_kit = $(RUN_KIT)" >> $@.part; \
	mv $@.part $@
endef

build/crossings/%.log: | build/kit_limited/$(VIEW_OSDI)
	$(bench_run)

build/equality/%.log: | build/kit_limited/$(VIEW_OSDI)
	$(bench_run)

build/checks/%.log: | build/kit_limited/$(VIEW_OSDI) build/comparator_steps/check.sp
	$(bench_run)

build/diagnostic/%.log: | build/kit_diagnostic/$(VIEW_OSDI) build/kit_half_current/$(VIEW_OSDI) \
    build/comparator_steps/seed_$(DIAGNOSTIC_SEED).sp
	$(bench_run)

# every bench of pavoc.toml at tt, and the whole-circuit benches at the other two corners, once
# with the kit's build and once with the limited copy, never run by CI
EQUALITY_RUNS := $(foreach bench,convert wake model,$(addprefix $(bench)/,tt ss_cold ff_hot)) \
  $(addsuffix /tt,sleep offset dac_dnl buffer_loop bias_start)
EQUALITY_LOGS := $(foreach kit,kit limited,$(EQUALITY_RUNS:%=build/equality/$(kit)/%.log))

equality: netlists cosim layout
	@rm -f $(EQUALITY_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(EQUALITY_LOGS)
	python3 signoff/crossings/compare.py build/equality/kit build/equality/limited > build/equality/results.md
	@cat build/equality/results.md

# A bench with one simulator setting changed, never run by CI. convert takes ngspice's own
# trapezoidal method, its reltol of 1e-3, a tighter reltol of 1e-5, and its default maximum
# step, which is the print step (10 ns), in place of 20 ns; sleep the default step (10 ns) in
# place of 100 ns; offset, whose tolerances are tighter than the header's, reltol 1e-6 and its
# default step (5 ns) in place of 20 ns. Each is compared with the limited copy's run of the
# bench as it stands.
SETTING_convert_trap := -e '1a .option method=trap'
SETTING_convert_reltol := -e '1a .option reltol=1e-3'
SETTING_convert_tight := -e '1a .option reltol=1e-5'
SETTING_convert_step := -e 's/^tran 10n 520u 0 20n$$/tran 10n 520u/'
SETTING_sleep_step := -e 's/^\.tran 10n 100u 0 100n$$/.tran 10n 100u/'
SETTING_offset_tight := -e 's/^\.option reltol=1e-5 trtol=1$$/.option reltol=1e-6 trtol=1/' \
  -e 's/^tran 5n 23u 0 20n$$/tran 5n 23u/'
SETTINGS := convert_trap convert_reltol convert_tight convert_step sleep_step offset_tight
SETTING_CORNERS := tt ss_cold
SETTING_BENCH = $(if $(filter convert_%,$(1)),convert_setting,deck_setting)
SETTING_LOGS := $(foreach setting,$(SETTINGS),\
  $(SETTING_CORNERS:%=build/crossings/setting_$(setting)/$(call SETTING_BENCH,$(setting))/%.log))

.SECONDEXPANSION:
$(SETTINGS:%=build/settings/%.sp): build/settings/%.sp: benches/$$(firstword $$(subst _, ,$$*)).sp
	@mkdir -p $(@D)
	sed -e 's|^\.include \(.*\)$$|.include $(CURDIR)/benches/\1|' $(SETTING_$*) $< > $@
	@changed=$$(diff $< $@ | grep -c '^>'); includes=$$(grep -c '^\.include ' $<); \
	[ $$changed -gt $$includes ] || { echo "$@ changes no setting"; rm -f $@; exit 1; }

# convert's runs as it stands are those of make equality
SETTING_BASELINES := $(foreach bench,sleep offset,$(SETTING_CORNERS:%=build/crossings/$(bench)/%.log))
SETTING_BASELINE = $(if $(filter convert,$(1)),build/equality/limited,build/crossings)/$(1)/$(2).log

settings: netlists cosim layout $(SETTINGS:%=build/settings/%.sp)
	@rm -f $(SETTING_LOGS) $(SETTING_BASELINES)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(SETTING_LOGS) $(SETTING_BASELINES)
	@$(foreach setting,$(SETTINGS),$(foreach corner,$(SETTING_CORNERS),\
	  python3 signoff/crossings/compare.py $(call SETTING_BASELINE,$(firstword $(subst _, ,$(setting))),$(corner)) \
	    build/crossings/setting_$(setting)/$(call SETTING_BENCH,$(setting))/$(corner).log;)) \
	true > build/crossings/settings.md; cat build/crossings/settings.md

# Decks of many conversions at every corner and crossing, never run by CI: sixteen codes drawn
# with a fixed seed, and the steps deck. A run that stops short or misses a code exits non-zero,
# and the target fails after all have run.
CODES_LOGS := $(ALL_CORNERS:%=build/crossings/codes/%.log)
STEPS_LOGS := $(ALL_CORNERS:%=build/crossings/steps/%.log)
CONVERSION_SUMMARY = for log in $(1); do \
	  corner=$$(basename $$log .log); bench=$$(basename $$(dirname $$log)); \
	  echo "$$bench $$corner: $$(grep -h '^crossing_' $$log | tr '\n' ' ')"; \
	  grep -h '^code_[0-9]\|^error_\|^max_error_lsb\|^top_min_v\|^codes:\|^steps:\|Timestep too small' \
	    build/crossings/$$bench/$$corner/spec/$$bench/$$corner/run.log 2>/dev/null | tr '\n' ' '; echo; \
	  grep -q '^crossing_exit = 0$$' $$log || status=1; \
	done

codes: netlists cosim layout
	@rm -f $(CODES_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(CODES_LOGS)
	@$(call CONVERSION_SUMMARY,$(CODES_LOGS)); exit $${status:-0}

steps: netlists cosim layout
	@rm -f $(STEPS_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(STEPS_LOGS)
	@$(call CONVERSION_SUMMARY,$(STEPS_LOGS)); exit $${status:-0}

# The comparator alone through 200 decisions of each of ten seeds at every corner and crossing,
# never run by CI, and through 50 decisions of seed 1 at three corners side by side in make check.
SEEDS := 1 2 3 4 5 6 7 8 9 10
SEED_LOGS := $(foreach seed,$(SEEDS),$(ALL_CORNERS:%=build/crossings/seed_$(seed)/comparator_steps/%.log))
CHECK_CORNERS := tt ss_cold ff_hot
CHECK_LOGS := $(CHECK_CORNERS:%=build/checks/comparator_steps/%.log)

build/comparator_steps/seed_%.sp: benches/comparator_steps.py
	@mkdir -p $(@D)
	python3 $< $* 200 > $@

build/comparator_steps/check.sp: benches/comparator_steps.py
	@mkdir -p $(@D)
	python3 $< 1 50 > $@

STOP_SUMMARY = for log in $(1); do \
	  run=$$(dirname $$log)/$$(basename $$log .log); corner=$$(basename $$run); \
	  stop=$$(grep -h '^stop_us = ' $$run/spec/comparator_steps/$$corner/run.log 2>/dev/null | tr -d ' '); \
	  if grep -q '^crossing_exit = 0$$' $$log; then echo "comparator_steps $$run: $$stop"; \
	  else echo "FAIL comparator_steps $$run$(2): $${stop:-no stop_us}, exit $$(sed -n 's/^crossing_exit = //p' $$log)"; fi; \
	done

comparator_seeds: netlists layout $(SEEDS:%=build/comparator_steps/seed_%.sp)
	@rm -f $(SEED_LOGS)
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) $(SEED_LOGS)
	@$(call STOP_SUMMARY,$(SEED_LOGS)) | tee build/crossings/comparator_seeds.txt; ! grep -q '^FAIL' build/crossings/comparator_seeds.txt

# the steps, codes and spacing decks and the comparator's seeds at every corner and crossing,
# side by side, longest first
robustness: netlists cosim layout $(SEEDS:%=build/comparator_steps/seed_%.sp)
	@rm -f $(CODES_LOGS) $(STEPS_LOGS) $(SPACING_LOGS) $(SEED_LOGS)
	@$(MAKE) --no-print-directory -k -j$(RUN_JOBS) $(CODES_LOGS) $(STEPS_LOGS) $(SPACING_LOGS) $(SEED_LOGS); \
	python3 signoff/crossings/table.py build/crossings $(ALL_CORNERS) > build/crossings/robustness.md; \
	cat build/crossings/robustness.md; \
	$(call STOP_SUMMARY,$(SEED_LOGS)) > build/crossings/comparator_seeds.txt; cat build/crossings/comparator_seeds.txt; \
	$(call CONVERSION_SUMMARY,$(CODES_LOGS) $(STEPS_LOGS)); \
	[ $${status:-0} -eq 0 ] && ! grep -q '^FAIL' build/crossings/comparator_seeds.txt

# a stop listed in tests/known_misses is printed and does not fail the check
comparator_check: netlists layout
	@rm -f $(CHECK_LOGS)
	@$(MAKE) --no-print-directory -j3 $(CHECK_LOGS)
	@$(call STOP_SUMMARY,$(CHECK_LOGS), in make check) > build/checks/comparator_steps.txt; \
	grep -v '^FAIL' build/checks/comparator_steps.txt; \
	grep '^FAIL' build/checks/comparator_steps.txt | grep -F -f tests/known_misses | sed 's/^/known miss: /'; \
	! grep '^FAIL' build/checks/comparator_steps.txt | grep -v -F -f tests/known_misses

# The diagnostic copy at one corner on the comparator alone, by hand: its stop, which must be
# the kit build's, and its reports by instance; then the control copy with half the channel
# current, whose stop must move. The three run side by side. signoff's start-up file sits in
# its own folder, and ngspice runs where there is no .spiceinit.
DIAGNOSTIC_VIEWS := kit diagnostic half_current
DIAGNOSTIC_LOGS := $(DIAGNOSTIC_VIEWS:%=build/diagnostic/%/comparator_steps/$(DIAGNOSTIC_CORNER).log)

diagnostic: netlists layout
	@rm -f $(DIAGNOSTIC_LOGS)
	@$(MAKE) --no-print-directory -j3 $(DIAGNOSTIC_LOGS)
	@for view in $(DIAGNOSTIC_VIEWS); do \
	  log=build/diagnostic/$$view/comparator_steps/$(DIAGNOSTIC_CORNER)/spec/comparator_steps/$(DIAGNOSTIC_CORNER)/run.log; \
	  echo "$$view: $$(grep -h '^stop_us = ' $$log | tr -d ' ') $$(grep -h -m 1 'Timestep too small' $$log)"; \
	done
	@log=build/diagnostic/diagnostic/comparator_steps/$(DIAGNOSTIC_CORNER)/spec/comparator_steps/$(DIAGNOSTIC_CORNER)/run.log; \
	echo "evaluations beyond the rails, by instance:"; \
	sed -n 's/^OSDI(debug) \([^:]*\): psp_beyond_rails.*/\1/p' $$log | sort | uniq -c | sort -rn | head -20; \
	echo "evaluations with a result that is not finite: $$(grep -c psp_not_finite $$log)"; \
	grep -m 5 psp_not_finite $$log || true

clean:
	rm -rf build
