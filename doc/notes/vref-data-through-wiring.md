# Bitline levels on VREF through the slice's wiring

Doubling the SL pull-down (the note Neighbours' data through the SL pull-down) halved the threshold shift of the slice_read block bench, but in make coupling a column's threshold still moved by up to 2.09% at ss and 2.17% at ff with the other columns' data. The block bench builds its slices from the schematic, and the whole circuit from the extracted slice.

Cause. A whole-circuit run at ss of 24 reads, the first 8 with every fuse at 30 kohm and the next 8 at 75 ohm (the bench that became make vref_data), put VREF at SAEN at 0.5035 of VDD with the fuses at 30 kohm and at 0.4988 with them at 75 ohm: 0.70% above VDD/2 and 0.24% below, while before each read it stood at 0.5000 to 0.5002 in both. Until SAEN, VR and VRPASS are joined to the VREF line of all 24 columns, and in the extracted slice the nets of the bitline's side (BL, SBPASS, SB) had 5.05 fF to the nets of VREF's side (VREF, VRPASS, VR). Most of it, 2.57 fF, lay between the met2 spines of SBPASS and VRPASS, which the router had placed side by side, 0.6 um apart, across the sample-gate, hold-capacitor and isolation bands. Each column's bitline rise reached VREF through it: 24 columns times about 5 fF times the 0.8 V between a blown and an intact column's bitline, on about 13 pF, is the 7.5 mV seen.

Fix. layout/slice.py keeps the met2 spines of the two sides at least 3 um apart wherever they run side by side. The coupling between the sides fell to 2.98 fF (SBPASS to VRPASS 0.49 fF), DRC and LVS still pass, and the slice is as tall as before. In make vref_data at ss (extracted slice, RTL sequencer) VREF at SAEN then stood at 0.5013 to 0.5019 of VDD with the fuses at 30 kohm and 0.4987 to 0.4990 with them at 75 ohm: at most 0.38% from VDD/2 (vref_data_pct), and the swing between the two data sets fell from 0.95% to 0.56% of VDD/2 (vref_data_swing_pct). The rest is mostly the comparator's input pair, whose interleaved gates couple SB to VR (0.84 fF), and the crossings of the isolation devices' tracks.
