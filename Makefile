# ullage-fuse build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ullage.toml
CORNER ?= tt
JOBS ?= 4
export TMPDIR := /tmp

NETLIST := build/rtl/sequencer.spice

.PHONY: all pattern netlist decks check-decks tests check tables clean

all: pattern

# pattern bench at one corner
pattern: netlist
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER)

# sequencer as kit standard cells
netlist: $(NETLIST)

$(NETLIST): rtl/sequencer.sv synth/sequencer.tcl synth/to_spice.py
	yosys -q -c synth/sequencer.tcl
	$(PYTHON) synth/to_spice.py build/rtl/sequencer.json $@

# generated array netlist and bench decks
decks:
	$(PYTHON) tools/make_array.py spice/array.spice
	$(PYTHON) benches/decks.py

check-decks:
	$(PYTHON) tools/make_array.py build/array.spice
	cmp build/array.spice spice/array.spice
	$(PYTHON) benches/decks.py --check

# measurement code against known answers
tests:
	$(PYTHON) tests/test_measures.py

# what CI runs; four runs at a time, because a whole-circuit ngspice run
# takes over 4 GB while it expands the kit models
check: netlist check-decks tests
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# sizing tables
tables:
	$(PYTHON) design/gmid.py

clean:
	rm -rf build
