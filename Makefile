# ullage-fuse build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ullage.toml
CORNER ?= tt
# runs at a time: one a core, but at most one for each 4 GB of memory after 2 GB
# kept free, because a whole-circuit run holds about 3.4 GB once the kit models
# are expanded for its devices (5 on a machine of 8 cores and 24 GB)
JOBS ?= $(shell $(PYTHON) -c "import os; kb = int(open('/proc/meminfo').read().split()[1]); print(max(1, min(os.cpu_count(), (kb // 1048576 - 2) // 4)))")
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

# what CI runs
check: netlist check-decks tests
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# sizing tables
tables:
	$(PYTHON) design/gmid.py

clean:
	rm -rf build
