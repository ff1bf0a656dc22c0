# Comparator resolution window at ss

At ss (1.60 V, -40 C) the threshold search could not resolve the thresholds finer than 1.26%, and a column's decision depended on the read before it. In one search on the extracted slice with the RTL sequencer, column 16 read 0 in verify at 16.17 kohm after a 0, and 1 at 16.02 kohm after a 1. The waveforms of that run showed the cause. SAEN was high only from E1 to the falling edge after it, 1.8 ns at ss, and STROBE follows SAEN through four inverters, so the comparator's tail was on for about 1.3 ns. With a few millivolts between SB and VR, ON and OP were both still above 0.8 V when the tail turned off, the SR latch saw no decision, and DOUT kept the previous read's value. The search then read the history of the latch as an offset of the comparator, about +14 mV in read at ss in place of about +6 mV.

Fix. SAEN is a flip-flop of its own and stays high for a whole clock, from E1 to E2 in read and from E2 to E3 in verify (rtl/sequencer.sv). The load, RWL and the precharge still return at the falling edge after SAEN rises. The comparator has sampled SB and VR onto its hold capacitors before its tail turns on, so the collapsing bitline does not reach it. COMP_EN still rises at E3, when SAEN falls, and the SR latch holds DOUT through the comparator's reset. The reference model and the planted SAEN fault follow the new timing, and the model bench's read-path runs hold SAEN for a clock, with a clock after it for the comparators to reset.

Result at ss, extracted slice, RTL sequencer, one thresholds run each: the widest bracket went from 1.26% to 0.08%, and the read threshold from 3.05 to 2.94 kohm. The model bench at ss measured an offset sigma of 3.0 mV in place of 11.5 mV, because a comparator with a small input now decides by its own offset and not by its previous decision, and the model's read threshold came within 1.75% of the transistors' in place of 2.77%.
