# ullage-fuse build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ullage.toml
CORNER ?= tt
# runs at a time: one a core, but at most one for each 3.5 GB of memory after 2 GB kept
# free, because a whole-circuit run with the sequencer's transistors holds about 3.3 GB
# once the kit models are expanded for its devices (6 on a machine of 8 cores and 24 GB)
JOBS ?= $(shell $(PYTHON) -c "import os; kb = int(open('/proc/meminfo').read().split()[1]); print(max(1, min(os.cpu_count(), (kb // 1048576 - 2) * 2 // 7)))")
export TMPDIR := /tmp

NETLIST := build/rtl/sequencer.spice
COSIM := build/rtl/sequencer_pins.vvp
GDS := build/gds/slice.gds build/gds/slice_row.gds
EXTRACTED := build/extracted/slice_merged.spice

.PHONY: all pattern netlist layout extract plots array check-array tests check crossings \
	coupling sl_one_column vref_wake vref_data tables clean

all: pattern

# pattern bench at one corner
pattern: netlist extract
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER)

# sequencer as kit standard cells, and its RTL for co-simulation
netlist: $(NETLIST) $(COSIM)

$(NETLIST): rtl/sequencer.sv synth/sequencer.tcl synth/to_spice.py
	yosys -q -c synth/sequencer.tcl
	$(PYTHON) synth/to_spice.py build/rtl/sequencer.json $@

$(COSIM): rtl/sequencer_pins.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_pins.sv rtl/sequencer.sv

# drawn bit slice and row
layout: $(GDS)

$(GDS): layout/slice.py spice/slice.spice
	$(PYTHON) layout/slice.py

# extracted slice with its parallel fingers merged
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) tools/merge_fingers.py
	$(SIGNOFF) extract signoff/slice.toml slice
	$(PYTHON) tools/merge_fingers.py build/extracted/slice.spice $@

# layout pictures and datasheet plots in doc/, committed; RUN is a sign-off run folder
# of signoff/ullage.toml and COMMIT the commit that it ran
RUN ?= build/signoff/ullage
COMMIT ?= $(shell git rev-parse --short HEAD)
plots: $(GDS)
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) doc/plots.py $(RUN) --commit $(COMMIT)

# generated array netlist
array:
	$(PYTHON) tools/make_array.py spice/array.spice

check-array:
	mkdir -p build
	$(PYTHON) tools/make_array.py build/array.spice
	cmp build/array.spice spice/array.spice

# measurement code against known answers
tests:
	$(PYTHON) tests/test_benches.py
	$(PYTHON) tests/test_merge_fingers.py
	$(PYTHON) tests/test_crossings.py
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_flow.py
	$(PYTHON) tests/test_plots.py

# what CI runs: every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlist extract check-array tests
	for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

# block benches at the corners and the crossings, into doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py

# whole-circuit runs outside CI, recorded in doc/design_review.rst
TARGETS := benches/targets.toml

# finding 24: neighbours' data and a read before, at ss and ff
coupling: netlist extract
	$(SIGNOFF) sim $(TARGETS) coupling --corner ss,ff --out build/coupling

# findings 10 and 22: the far column's SL with the other columns unblown, at ff
sl_one_column: netlist extract
	$(SIGNOFF) sim $(TARGETS) coupling --corner ff --out build/sl_one_column

# finding 13: reads right after power-up, at the slow corner
vref_wake: netlist extract
	$(SIGNOFF) sim $(TARGETS) vref_wake --corner ss --out build/vref_wake

# finding 24: VREF at SAEN against the columns' data, at ss
vref_data: netlist extract
	$(SIGNOFF) sim $(TARGETS) vref_data --corner ss --out build/vref_data

# sizing tables
tables:
	$(PYTHON) design/gmid.py

clean:
	rm -rf build
