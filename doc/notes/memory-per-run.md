# Sign-off runs killed for memory

The first whole CI run lost ten of its runs to the kernel's out-of-memory killer (ngspice exit code -9). Each whole-circuit ngspice run holds about 4.3 GB once the kit models are expanded for its 7000 or so devices, and the sign-off tool started one run per core, eight at a time, on a 24 GB machine. `make check` now runs `signoff run -j 4`, which keeps four runs, about 17 GB, in memory at once. The price is CI wall time.
