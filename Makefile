SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
JOBS ?= 3
PYTHON_EXE ?= $(PYTHON)
YOSYS ?= yosys

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

RTL := rtl/test_logic.sv rtl/dither_lfsr.sv rtl/notch_counter.sv

.PHONY: all netlists layout array-png test sim reset-test entry-test counter-test flow miller-sweep notch-trim testmode-mismatch testmode-long notch-extraction run-times method-check crossed-corners testcode-mapping datasheet-plots clean

all: netlists

# everything the configurations read that is built, the core's GDS included
netlists: build/spice/dither_lfsr.spice build/dither/normal.inc build/dither/testmode.inc build/layout/resonator_core.gds

# resonator core layout, under a second; $(PYTHON_EXE) has klayout.db
DRAW = $(PYTHON_EXE) layout/resonator_core.py --out build/layout/resonator_core.gds

build/layout/resonator_core.gds: layout/resonator_core.py
	$(DRAW)

build/synth/dither_lfsr.json: rtl/dither_lfsr.sv flow/synth.tcl
	mkdir -p build/synth
	LIBERTY=$(LIBERTY) OUT=build/synth/dither_lfsr $(YOSYS) -q -l build/synth/dither_lfsr.log -c flow/synth.tcl

build/spice/dither_lfsr.spice: build/synth/dither_lfsr.json flow/yosys_spice.py
	$(PYTHON) flow/yosys_spice.py $< --top dither_lfsr --ports "clk rst_n test dither test_sync sync_rst_n" \
		--kit-spice $(KIT_SPICE) --liberty $(LIBERTY) --source rtl/dither_lfsr.sv --out $@

# test_logic's dither for the loop benches, from its RTL under the clock of benches/ports.inc,
# with rst_n released at 20.5 ns and test at the given time, 1100 clocks
DITHER = $(PYTHON) benches/dither_pwl.py --ports benches/ports.inc --release-ns 20.5

build/dither/normal.inc: $(RTL) benches/dither_tb.sv benches/dither_pwl.py benches/ports.inc
	$(DITHER) --test-ns -1 --stop-ns 184000 --out $@

build/dither/testmode.inc: $(RTL) benches/dither_tb.sv benches/dither_pwl.py benches/ports.inc
	$(DITHER) --test-ns 0 --stop-ns 184000 --out $@

# the core redrawn on every call, and its array picture
layout:
	$(DRAW)

array-png:
	$(DRAW) --png doc/resonator_core_array.png

# Icarus reset check of the RTL, which the counter bench runs as well
reset-test:
	mkdir -p build/icarus
	iverilog -g2012 -Wall -o build/icarus/test_logic_tb.vvp benches/test_logic_tb.sv $(RTL)
	vvp -n build/icarus/test_logic_tb.vvp | tee build/icarus/reset_test.log
	grep -qx "unknown_outputs = 0" build/icarus/reset_test.log

# test-mode entry and exit at every phase of the clock, and from an all-zero register
entry-test:
	mkdir -p build/icarus
	iverilog -g2012 -Wall -o build/icarus/test_entry_tb.vvp benches/test_entry_tb.sv $(RTL)
	vvp -n build/icarus/test_entry_tb.vvp | tee build/icarus/test_entry.log
	grep -qx "failures = 0" build/icarus/test_entry.log

# the counter's directed cases, its case on the model's y, and the reset check
counter-test:
	mkdir -p build/icarus/counter
	SIGNOFF_DIR=build/icarus/counter $(PYTHON) benches/counter_bench.py --model tests/cases/model_typical.params \
		| tee build/icarus/counter.log
	grep -qx "failures = 0" build/icarus/counter.log
	grep -qx "unknown_outputs = 0" build/icarus/counter.log

# test_logic through the kit's OpenROAD flow, under build/flow
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) flow/run_flow.py

test: netlists
	$(PYTHON) -m pytest -q tests

# whole modulator on transistors at typical
sim: netlists
	signoff sim signoff/modulator.toml tone --corner tt

# Longer runs whose results are recorded in doc/records; each file says which command made it.
RECORD = mkdir -p doc/records && { echo "Made by \`make $@\`, $$(date -u +%Y-%m-%d)."; echo; echo '```'; } > doc/records/$@.md

miller-sweep: netlists
	$(RECORD)
	cd benches && $(PYTHON) miller_sweep.py | tee -a ../doc/records/$@.md
	echo '```' >> doc/records/$@.md

# the trim cell redrawn at five sizes, schematic and layout together, nominal notch of each extraction
notch-trim: netlists
	$(RECORD)
	cd benches && PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) notch_trim.py | tee -a ../doc/records/$@.md
	echo '```' >> doc/records/$@.md

# test mode from rest over 30 mismatch samples at ss_cold; a sample whose y never
# toggles makes the post fail, and is listed in the record as a run with no value
testmode-mismatch: netlists
	$(RECORD)
	signoff sim signoff/modulator.toml testmode --corner ss_cold --samples 30 -j $(JOBS) \
		--out build/testmode-mismatch 2>&1 | tee -a doc/records/$@.md
	echo '```' >> doc/records/$@.md
	echo >> doc/records/$@.md
	$(PYTHON) benches/testmode_samples.py build/testmode-mismatch | tee -a doc/records/$@.md

# nominal notch of the core's schematic against its extraction at every corner
notch-extraction: netlists
	{ echo "Made by \`make $@\`, $$(date -u +%Y-%m-%d), nominal runs of the notch bench with and without --schematic."; echo; } > doc/records/$@.md
	$(PYTHON) benches/notch_extraction.py | tee -a doc/records/$@.md

# the test-mode bench over 1000 clocks at tt and ss_cold, with the peak of each integrator
# in every 30-clock block, to show where the relay's envelope settles
LONG_RUNS = build/testmode-long
testmode-long: netlists
	$(RECORD)
	$(PYTHON) benches/testmode_long.py decks $(LONG_RUNS)
	for corner in tt ss_cold; do \
		signoff sim $(LONG_RUNS)/long.toml testmode_long --corner $$corner --samples 0 -j 1 \
			--out $(LONG_RUNS)/$$corner > $(LONG_RUNS)/$$corner.log & \
	done; wait
	for corner in tt ss_cold; do \
		echo "$$corner:" | tee -a doc/records/$@.md; \
		$(PYTHON) -m sable_notch.testmode $(LONG_RUNS)/$$corner/spec/testmode_long/$$corner/testmode.txt \
			--threshold 0.8 --first-clock 200 --clocks 800 | tee -a doc/records/$@.md; \
		$(PYTHON) benches/testmode_long.py envelope \
			$(LONG_RUNS)/$$corner/spec/testmode_long/$$corner/testmode.txt | tee -a doc/records/$@.md; \
	done
	echo '```' >> doc/records/$@.md

# one run of each loop and sample bench at tt, and the model at ss_hot too, one after the other
# on one core; the CPU time counts ngspice, Icarus and the post, and the load average says how
# busy the machine was. The last lines are the sum of counts times alone-times.
RUN_TIMES = tone:tt testmode:tt notch:tt loopfit:tt lfsr:tt model:tt model:ss_hot
run-times: netlists
	$(RECORD)
	for run in $(RUN_TIMES); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		echo "$$bench at $$corner, load average $$(cut -d' ' -f1-3 /proc/loadavg) on $$(nproc) cores:" | tee -a doc/records/$@.md; \
		{ TIMEFORMAT="$$bench $$corner: %0R s wall, %0U s CPU"; time signoff sim signoff/modulator.toml $$bench \
			--corner $$corner --samples 0 -j 1 --out build/run-times/$${bench}_$$corner | grep -E "=|^row "; } 2>&1 \
			| tee -a doc/records/$@.md; \
	done
	$(PYTHON) benches/run_budget.py doc/records/$@.md | tee -a doc/records/$@.md
	echo '```' >> doc/records/$@.md

# tone and test mode at tt and ss_cold against the same decks at Gear, 0.5 ns and reltol=1e-4
# (about an hour a reference run alone); the bench's own method must give the same decisions.
# A reference run is kept while its deck, the netlists, the dither, the core's layout and the
# configuration are all older than its result, because it does not depend on the bench's method.
METHOD_RUNS = build/method-check
METHOD_INPUTS = spice/*.spice benches/ports.inc build/dither/normal.inc build/dither/testmode.inc \
	build/layout/resonator_core.gds signoff/modulator.toml signoff/modulator.limits.toml
method-check: netlists
	$(RECORD)
	$(PYTHON) benches/method_check.py decks $(METHOD_RUNS)
	for corner in tt ss_cold; do \
		for bench in tone testmode; do \
			result=$(METHOD_RUNS)/$${bench}_reference_$$corner/spec/$${bench}_reference/$$corner/$$bench.txt; \
			if [ -f $$result ] && [ -z "$$(find $(METHOD_RUNS)/$${bench}_reference.sp $(METHOD_INPUTS) -newer $$result)" ]; then \
				echo "$$bench at $$corner: reference run kept from $$(date -u -r $$result '+%Y-%m-%d %H:%M')" | tee -a doc/records/$@.md; \
			else \
				signoff sim $(METHOD_RUNS)/method.toml $${bench}_reference --corner $$corner --samples 0 -j 1 \
					--out $(METHOD_RUNS)/$${bench}_reference_$$corner > $(METHOD_RUNS)/$${bench}_reference_$$corner.log & \
			fi; \
			signoff sim signoff/modulator.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out $(METHOD_RUNS)/$${bench}_$$corner > $(METHOD_RUNS)/$${bench}_$$corner.log & \
		done; \
	done; wait
	for corner in tt ss_cold; do \
		for bench in tone testmode; do \
			echo "$$bench at $$corner, bench method against the reference:" | tee -a doc/records/$@.md; \
			$(PYTHON) benches/method_check.py compare $$bench \
				$(METHOD_RUNS)/$${bench}_reference_$$corner/spec/$${bench}_reference/$$corner/$$bench.txt \
				$(METHOD_RUNS)/$${bench}_$$corner/spec/$$bench/$$corner/$$bench.txt | tee -a doc/records/$@.md; \
		done; \
	done
	echo '```' >> doc/records/$@.md

# the block benches at four corners that cross the locked ones, two runs at a time; the record
# is written before the exit, which fails on any miss or run without a value
CROSSED_RUNS = build/crossed
crossed-corners: netlists
	$(PYTHON) benches/crossed_corners.py config $(CROSSED_RUNS)
	$(PYTHON) benches/crossed_corners.py run $(CROSSED_RUNS) || true
	mkdir -p doc/records && { echo "Made by \`make $@\`, $$(date -u +%Y-%m-%d)."; echo; } > doc/records/$@.md
	$(PYTHON) benches/crossed_corners.py record $(CROSSED_RUNS) >> doc/records/$@.md

# the test code's fixed mapping, fitted over the model's test code at 25 notch shifts from
# -1.5 to +1.5% and 7 offsets from -15 to +15 mV, two runs at a time (under a minute), on the
# block parameters of the nominal model bench at tt
MAPPING_RUNS = build/testcode-mapping
testcode-mapping: netlists
	rm -rf $(MAPPING_RUNS)
	mkdir -p $(MAPPING_RUNS) doc/records
	signoff sim signoff/modulator.toml model --corner tt --samples 0 -j 1 --out $(MAPPING_RUNS)/blocks \
		> $(MAPPING_RUNS)/blocks.log
	$(PYTHON) -m sable_notch.mapping $(MAPPING_RUNS)/blocks/spec/model/tt/model.params \
		--jobs 2 --folder $(MAPPING_RUNS)/sweep --out sable_notch/testcode_mapping.txt --record doc/records/$@.md

# the datasheet's plots and doc/plots.md, from the last full sign-off run of the modulator, the
# mapping's sweep and the core's GDS; PLOTS_ARGS can name other inputs or add --run-model. $(PYTHON)
# needs matplotlib (pip install -e '.[plot]') and klayout.db.
PLOTS_ARGS ?=
datasheet-plots: netlists
	$(PYTHON) benches/datasheet_plots.py $(PLOTS_ARGS)

clean:
	rm -rf build
