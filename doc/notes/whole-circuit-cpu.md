# Whole-circuit CPU time

The CPU budget was 10 s for one whole-circuit read. The first measured read took far longer. The energy deck at tt (33 ns simulated, KLU, 50 ps step bound) took 165 s, of which about 50 s was the parsing and expansion of the kit models and 117 s the transient, 77 s of it in device evaluation (ngspice rusage, on a machine shared with other runs). The sequencer's 286 standard cells, about 3000 transistors, are more than half of the circuit.

The benches were changed as follows, with no change to the circuit:

- KLU is used as the linear solver.
- The thresholds bench parses the circuit once and changes the fuse resistors with `alter` between reads, in place of `alterparam` and `reset`.
- Reads in the thresholds bench start at the first clock edge, and the search takes 6 steps per mode, over 0.8 to 6.25 kohm in read and 6.4 to 25 kohm in verify, which resolves each threshold to within 1.6%. Both ranges reach past the limits, so a threshold outside them still fails its row.
- The transient step bound was raised to 100 to 250 ps, so that the step follows the local truncation error.

With these, one read of the thresholds bench takes about 30 s of CPU at tt on a loaded machine. The 10 s budget is not met, and the CI wall time is recorded in the README.
