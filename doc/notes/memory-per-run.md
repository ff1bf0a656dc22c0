# Sign-off runs killed for memory

The first whole CI run lost ten of its runs to the kernel's out-of-memory killer (ngspice exit code -9). Each whole-circuit ngspice run then held about 4.3 GB once the kit models were expanded for its 7400 or so devices, and the sign-off tool started one run per core, eight at a time, on a 24 GB machine.

Fix. `make check` sets the number of runs at a time from the machine: one a core, but at most one for each 4 GB of memory once 2 GB is kept free, which gives 5 on a machine of 8 cores and 24 GB. With the device count cut to about 5900 (see the note Whole-circuit CPU time), a run holds about 3.4 GB, so five runs hold about 17 GB.
