# hazewake: generated tables, the sequencer for d_cosim, the main run and the tests
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup plotting gmid rtl wake test unit signoff clean

all: gmid rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy

plotting: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

gmid: $(BUILD)/gmid/nfet_01v8.csv

$(BUILD)/gmid/nfet_01v8.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid

rtl: $(BUILD)/rtl/hzw_seq.vvp

$(BUILD)/rtl/hzw_seq.vvp: rtl/hzw_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s hzw_seq -o $@ $<

# main run: the wake bench at typical, and a plot of its waveforms
wake: plotting rtl
	signoff sim signoff/hazewake.toml wake --corner tt --samples 0 --at pin_dbm=-30 --out $(BUILD)/wake
	$(PYTHON) tools/plot_wake.py $(BUILD)/wake/spec/wake/tt_pin_dbm_-30/wake.txt $(BUILD)/wake/wake_tt.png

# tests: the project's own, then signoff on every configuration, then the open items
test: setup all unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
