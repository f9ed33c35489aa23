# hazewake: generated tables, the sequencer for d_cosim, the main run and the tests
# Python runs from a virtual environment under build/, because a fresh Debian system Python
# refuses pip installs (externally managed).
BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid rtl layout wake test unit signoff clean records crossings sensitivity mismatch300

all: gmid rtl layout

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

# the drawn core and its picture
layout: $(BUILD)/gds/hzw_core.gds

$(BUILD)/gds/hzw_core.gds: layout/hzw_core.py | setup
	$(PY) layout/hzw_core.py $@ --png doc/hzw_core_layout.png

# main run: the wake bench at typical, and a plot of its waveforms
wake: setup rtl layout
	signoff sim signoff/hazewake.toml wake --corner tt --samples 0 --at pin_dbm=-30 --out $(BUILD)/wake
	$(PY) tools/plot_wake.py $(BUILD)/wake/spec/wake/tt_pin_dbm_-30.0/wake.txt $(BUILD)/wake/wake_tt.png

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
SENSITIVITY_LEVELS ?= -30,-33,-36
MISMATCH_CORNERS ?= tt,ss_cold
MISMATCH_SAMPLES ?= 300
CROSSING_BENCHES := bias rfgain refhold trip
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

clean:
	rm -rf $(BUILD)
