# Threshold search sampled DOUT too early at ss

In the first whole CI run, the one mismatch sample of the thresholds bench that completed at ss, 1.60 V, 85 C (sample 5) found no column that read 1 in either mode. Every read threshold ended at the top of its search range (6.94 kohm) and every verify threshold at 49.6 kohm.

The bench sampled DOUT 2.4 ns after the clock edge that raises SAEN. At ss the sequencer's SAEN reaches the rail about 1.9 ns after that edge, and the comparator then needs 1.2 to 1.6 ns, so DOUT settles after the sample was taken and the search saw only the cleared value. The access bench at ss shows the same timing: RD to DOUT is 10.6 ns, which puts DOUT about 3 ns after the SAEN edge. The decision is held by the SR latch, so the bench now samples DOUT one clock later in both modes. Each read in the search is 5 ns longer for it.
