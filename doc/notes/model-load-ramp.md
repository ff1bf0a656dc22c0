# Load-branch sweep of the sensing model

The model's load-branch run first swept node X of 12 slices at DC. Every point needed ngspice's dynamic gmin stepping, because the slices' latches and level shifters have more than one state at DC, and the sweep of two modes had not finished after five minutes.

Fix. X, and the current into the SL pull-down, are ramped over 400 ns in a transient instead. The bitline's charging current is then about 0.2% of its read current, so the ramp reads as a DC sweep. The run takes about 10 s of CPU.

The read-path run that searches the comparator offset had two faults of its own. Its first search step placed every slice from its own divider fit at the spread read, which lies far from the threshold, so the slices landed 30 to 90 mV from their aim and several verify offsets were never bracketed. And with mismatch on, a per-slice halving search did not converge at ss and sf, where it gave an offset sigma of 27 to 45 mV and offset means up to 28 mV away from the whole circuit's.

Fix. The first search step interpolates every slice's spread point together, as the whole-circuit search does. The systematic offset comes from a run without mismatch, in which the slices share one offset and every read cuts the interval that all decisions leave. The offset sigma comes from a second run with mismatch, whose later reads spread the slices' bitline leads over a grid of 30 mV either side of that offset, and a probit fit of all their decisions gives the mean and sigma.
