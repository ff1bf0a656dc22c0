# Neighbours' data through the SL pull-down

After the comparators' inputs were put behind sample gates (the note Comparators coupled through VREF), a column's read threshold still moved with the other columns' data: by up to 2.02% at ss and 2.66% at ff with the other 23 fuses at 30 kohm (make coupling, whole circuit), and by 2.25% at fs, 85 C with low resistors in the slice_read block bench, against the 2% of design review row 24.

Cause. Two runs of the slice_read block bench at fs, 85 C, low resistors, each with one part made ideal, split the shift. With SL held at 0 V in place of the SL driver, the shift with neighbours at 30 kohm fell from 2.25% to 0.46%, and with 75 ohm from -1.65% to -0.33%. With VREF a stiff VDD/2 in place of sense_ref it stayed at 2.32%. So the shift is the read current of the other columns through the SL driver's read pull-down, which all 24 columns share: fuses at 30 kohm draw about a sixth of the current of fuses at the threshold, SL sits lower, and the column needs a higher fuse to reach VREF. The VREF line adds almost nothing. In the whole circuit the far column also sees the strap segments between it and the driver.

Fix. The read pull-down is twice as wide (7200 um), which halves its resistance, and the last NMOS of its gate chain is doubled with it so that the pull-down still turns off within a clock at the start of a program. The weak pull-up of the chain is kept, so SL falls at the end of a program at the rate it did. In the slice_read block bench at fs, 85 C, low resistors the shift fell to 1.33% (30 kohm) and -0.98% (75 ohm).

In the whole circuit the change did less: make coupling at ss and ff gave up to 2.09% (ss, column 23, other fuses at 30 kohm) and 2.17% (ff, column 0, other fuses at 75 ohm), from 2.02% and 2.66%, with several of the cases' brackets left open by DOUT. The block bench builds its slices from the schematic, and the extracted slice carries a coupling between the comparator's two sides that the schematic lacks (the note Bitline levels on VREF through the slice's wiring).
