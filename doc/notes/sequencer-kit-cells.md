# Sequencer netlist without its cells

The first whole-circuit run stopped at once with "unknown subckt ... sky130_fd_sc_hd__inv_1". The sign-off tool supplies the kit standard cells that a deck or a listed schematic names, but not those inside a netlist that it includes as it is. The netlist writer (synth/to_spice.py) now copies the kit's subcircuit for each standard cell that the sequencer uses inside `.subckt sequencer`, read from the kit's own SPICE file at build time. Nested there, the copies cannot clash with the kit cells that the decks use. The generated file stays in build/ and is not committed.
