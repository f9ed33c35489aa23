# hazewake: generated tables, the sequencer for d_cosim, the main run and the tests
# Python runs from a virtual environment under build/, because a fresh Debian system Python
# refuses pip installs (externally managed).
BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma := ,
space := $(subst ,, )

.PHONY: all setup gmid rtl model seq-bench layout wake flow fer test unit signoff datasheet clean records crossings sensitivity mismatch300 rf-spread

all: gmid rtl model layout

setup: $(VENV)/ready

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check numpy matplotlib gdstk
	touch $@

gmid: $(BUILD)/gmid/nfet_01v8.csv

$(BUILD)/gmid/nfet_01v8.csv: tools/gmid.py | setup
	$(PY) tools/gmid.py --out $(BUILD)/gmid

rtl: $(BUILD)/rtl/hzw_seq.vvp

$(BUILD)/rtl/hzw_seq.vvp: rtl/hzw_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s hzw_seq -o $@ $<

# the envelope model; the model bench compiles its own copy in its run folder
model: $(BUILD)/model/hzw_env.osdi

$(BUILD)/model/hzw_env.osdi: model/hzw_env.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the sequencer's self-checking testbench in Icarus
# The target fails only when the bench can't be built or stops before its summary, because the
# failures that it counts are judged by the sequencer_bench row.
SEQ_BENCH := $(BUILD)/seq_bench

seq-bench:
	mkdir -p $(SEQ_BENCH)
	iverilog -g2012 -Wall -s hzw_seq_tb -o $(SEQ_BENCH)/hzw_seq_tb.vvp \
	    rtl/hzw_seq.sv bench/seq/hzw_analog_model.sv bench/seq/hzw_seq_tb.sv
	vvp -n $(SEQ_BENCH)/hzw_seq_tb.vvp > $(SEQ_BENCH)/run.log; status=$$?; cat $(SEQ_BENCH)/run.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(SEQ_BENCH)/run.log && \
	    grep -q '^unknown_outputs = [0-9][0-9]*$$' $(SEQ_BENCH)/run.log

# the drawn core and its picture
layout: $(BUILD)/gds/hzw_core.gds

$(BUILD)/gds/hzw_core.gds: layout/hzw_core.py | setup
	$(PY) layout/hzw_core.py $@ --png doc/hzw_core_layout.png

# main run: the wake bench at typical, and a plot of its waveforms
wake: setup rtl layout
	signoff sim signoff/hazewake.toml wake --corner tt --samples 0 --at pin_dbm=-30 --out $(BUILD)/wake
	$(PY) tools/plot_wake.py $(BUILD)/wake/spec/wake/tt_pin_dbm_-30.0/wake.txt $(BUILD)/wake/wake_tt.png

# the sequencer through ORFS's stock flow, timed at the slow and fast corners
flow: setup
	flow/run.sh

# tests: the project's own, then signoff on every configuration, then the open items
test: setup all unit signoff

unit: setup
	$(PY) -m unittest discover -s tests -v

signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

# recorded long runs: too long for CI, so their tables in records/ are committed, misses included.
# signoff sim exits 1 when a row misses, which is a result to record; 2 or more is an error.
RECORDS_BUILD ?= $(BUILD)/records
RECORDS_JOBS ?= 8
SENSITIVITY_LEVELS ?= -30,-33,-36,-39
MISMATCH_CORNERS ?= tt,ss_cold
MISMATCH_SAMPLES ?= 300
CROSSING_BENCHES := bias rfgain refhold trip gain current droop quiet noise strong
RECORD_VIEWS := the drawn core extracted, with the bias and the RF stage as schematics

records: crossings sensitivity mismatch300

crossings: setup rtl layout
	rm -rf $(RECORDS_BUILD)/crossings
	corners=$$($(PY) tools/records.py corners records/crossings.toml) && \
	{ signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $$corners --samples 0 \
	    --out $(RECORDS_BUILD)/crossings/blocks -j $(RECORDS_JOBS) || test $$? -eq 1; } && \
	{ signoff sim records/crossings.toml wake --corner $$corners --samples 0 --at pin_dbm=-30 \
	    --out $(RECORDS_BUILD)/crossings/wake -j $(RECORDS_JOBS) || test $$? -eq 1; }
	$(PY) tools/records.py crossings --config records/crossings.toml --benches $(CROSSING_BENCHES) wake \
	    --values $(RECORDS_BUILD)/crossings/blocks/spec/values.csv $(RECORDS_BUILD)/crossings/wake/spec/values.csv \
	    --command "make crossings" --views "$(RECORD_VIEWS)" --out records/crossings.md

sensitivity: setup rtl layout
	rm -rf $(RECORDS_BUILD)/sensitivity
	signoff sim signoff/hazewake.toml wake --corner tt,ss_cold,ff_hot --samples 0 \
	    --at pin_dbm=$(SENSITIVITY_LEVELS) --out $(RECORDS_BUILD)/sensitivity -j $(RECORDS_JOBS) || test $$? -eq 1
	$(PY) tools/records.py sensitivity --config signoff/hazewake.toml --corners tt,ss_cold,ff_hot \
	    --levels=$(SENSITIVITY_LEVELS) --values $(RECORDS_BUILD)/sensitivity/spec/values.csv \
	    --command "make sensitivity" --views "$(RECORD_VIEWS)" --out records/sensitivity.md

mismatch300: setup layout
	rm -rf $(RECORDS_BUILD)/mismatch300
	signoff sim records/mismatch300.toml trip --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	    --out $(RECORDS_BUILD)/mismatch300 -j $(RECORDS_JOBS) || test $$? -eq 1
	$(PY) tools/records.py mismatch --config records/mismatch300.toml --corners $(MISMATCH_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) --values $(RECORDS_BUILD)/mismatch300/spec/values.csv \
	    --command "make mismatch300" --views "$(RECORD_VIEWS)" --out records/mismatch300.md

# M1's current in mismatch, split into the bias chain's sources
RF_SPREAD_CORNERS ?= tt,ss_cold

rf-spread: setup layout
	rm -rf $(RECORDS_BUILD)/rf_spread
	signoff sim signoff/hazewake.toml rfgain --corner $(RF_SPREAD_CORNERS) --samples 30 \
	    --out $(RECORDS_BUILD)/rf_spread -j $(RECORDS_JOBS) || test $$? -eq 1
	$(PY) tools/rf_spread.py $(RECORDS_BUILD)/rf_spread --corners $(RF_SPREAD_CORNERS) \
	    --command "make rf-spread" --out records/rf_spread.md

# frame error rate of the model: its parameters from the model bench at each corner, then
# FER_WINDOWS beacon windows at each level
FER_CORNERS := tt ss_cold
FER_LEVELS ?= -40:-24
FER_WINDOWS ?= 1000
FER_JOBS ?= 8

fer: setup
	rm -rf $(RECORDS_BUILD)/fer
	signoff sim signoff/hazewake.toml envelope --corner $(subst $(space),$(comma),$(FER_CORNERS)) \
	    --out $(RECORDS_BUILD)/fer/model -j 2 || test $$? -eq 1
	$(PY) tools/fer.py $(foreach corner,$(FER_CORNERS),--corner $(corner)=$(RECORDS_BUILD)/fer/model/spec/envelope/$(corner)) \
	    --levels=$(FER_LEVELS) --windows $(FER_WINDOWS) --jobs $(FER_JOBS) --work $(RECORDS_BUILD)/fer/windows \
	    --table records/fer.md --plot doc/fer.png --command "make fer"

# the datasheet: two sims for its plots, then its tables from a whole run in RUN_DIR.
# DATASHEET_RUN names that run; the default takes it to be from the tree as it is now. A file that
# the template shows but that is still to be made (doc/fer.png) can be listed in DATASHEET_NOT_BUILT.
RUN_DIR ?= $(BUILD)/signoff/hazewake
DATASHEET_BUILD ?= $(BUILD)/datasheet
DATASHEET_COMMIT := $(shell git describe --always --dirty 2>/dev/null)
DATASHEET_RUN ?= signoff run signoff/hazewake.toml, commit $(DATASHEET_COMMIT)
DATASHEET_NOT_BUILT ?=
RFGAIN_SIM := signoff sim signoff/hazewake.toml rfgain --corner tt,ss_cold,ff_hot --samples 0
TRIP_SIM := signoff sim signoff/hazewake.toml trip --corner tt --samples 0 --at temp=-20,27,70

datasheet: setup layout
	$(RFGAIN_SIM) --out $(DATASHEET_BUILD)/rfgain -j 2 || test $$? -eq 1
	$(TRIP_SIM) --out $(DATASHEET_BUILD)/trip -j 2 || test $$? -eq 1
	$(PY) tools/plot_rfgain.py $(DATASHEET_BUILD)/rfgain doc/rfgain.png \
	    --run "$(RFGAIN_SIM), commit $(DATASHEET_COMMIT)"
	$(PY) tools/plot_trip.py $(DATASHEET_BUILD)/trip/spec/values.csv doc/trip_temp.png \
	    --run "$(TRIP_SIM), commit $(DATASHEET_COMMIT)"
	$(PY) tools/datasheet.py $(RUN_DIR)/spec/table.md $(RUN_DIR)/spec/values.csv --run "$(DATASHEET_RUN)" \
	    $(addprefix --not-built ,$(DATASHEET_NOT_BUILT)) --out doc/datasheet.md

clean:
	rm -rf $(BUILD)
