# Comparator latch stalled at ss

With plain nfet_01v8 devices in the cross-coupled pair of the StrongARM comparator, the outputs hung near mid-rail at ss, 1.60 V, -40 C for a small input, because the latch NMOS and PMOS thresholds together came close to VDD. The latch NMOS pair was changed to nfet_01v8_lvt (2/0.3) and the latch PMOS widened to 8/0.15. SAEN to DOUT for a 1 mV input is now 1.63 ns at ss (slice bench, schematic).
