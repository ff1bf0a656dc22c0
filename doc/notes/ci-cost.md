# CI cost

A clean-clone CI of the first whole circuit took 91 minutes and 393 CPU-minutes on 8 cores: thresholds 213, pattern 115, verify_hold 22, powerup 19, verify_flip 16 and the rest 7. The budget is 150 CPU-minutes and 30 minutes on 8 cores.

## Levers, each measured alone

Each figure is the CPU time (user plus system) of one `signoff sim` run of one bench at one corner, timed by /usr/bin/time, with up to six other simulations on the machine at the same time.

| Lever | Bench, corner | Before | After |
|---|---|---|---|---|
| Sequencer's RTL in Icarus through d_cosim, behind kit drivers | pattern, tt, schematic slice | 564 s (kit-cell sequencer) | 396 s |
| Threshold search of 6 reads with the RTL sequencer, in place of 11 reads with the kit-cell sequencer | thresholds, tt | 322 s (schematic slice) | 266 s (extracted slice) |
| Parallel fingers of the extracted slice merged (152 devices to 93, 531 capacitors kept) | pattern, tt, extracted slice | 910 s, 2.46 GB | 690 s, 1.66 GB |
| Largest time step of the power-up transient 50 ns instead of 10 ns | powerup, tt | 553 s | 194 s |
| DOUT loads as a kit inverter's input | | not measured alone | |
| Largest time step of the threshold search 1 ns instead of 250 ps | thresholds, tt | 215 s | 208 s, figures within 0.03%; not adopted, 3% saved |
| Read slots of the threshold search 20 ns instead of 30 ns | thresholds, ss | 215 s at tt | the read after each verify then starts in the next slot, and the run stops; not adopted |
| Model bench: three 20 ns reads of the whole circuit, read-path runs of 12 slices, load-branch ramps at a 4 ns step | model, tt | 191 s (three 30 ns reads, 1 ns step) | about 190 s with the second read-path run added |
| Read slots of the threshold search 20 ns, verify slots kept at 30 ns | thresholds, tt | 247 s | the read after each verify waits for the verify's compare to end, and its SAEN falls after its slot; not adopted |
| Clock of verify_hold stopped after twelve cycles, largest step 5 ns | verify_hold, ff | 507 s | 63 s, PFB at 0.994 VDD in both |
| Relative tolerance 2e-3 in the pattern deck | pattern, tt | 564 s | 507 s, 0 wrong bits in both |
| Gear integration in the pattern deck | pattern, tt | 564 s | stopped at 760 s, slower; not adopted |
| Threshold search with its three reads first, 20 ns each, then its three verifies, 30 ns each (150 ns in place of 180 ns) | thresholds, ss | 180 ns of transient | the second verify waited for the first one's compare, its SAEN rose 28.8 ns into its slot and its strobe fell after it, so the run stopped; not adopted, because a verify takes about eight clocks and a read four in any order |

The pattern run before the finger merge also spent 992 s of system time, because the machine was short of memory at the time, so its user time (910 s) is the figure compared. The access bench with the kit-cell sequencer held 4.3 GB on the unmerged extracted slice. The power-up bench's peak fuse current was 0.011 mA with the 10 ns step and 0.006 mA with the 50 ns step, both far below the 0.1 mA of the plan, so the longer step was kept.

Holding SAEN for a whole clock (the note Comparator resolution window at ss) lengthens the model bench's read-path runs, whose slots now leave a clock for the comparators to reset. The model bench at ss then took 206 s of CPU, about 15 s more than before.

## Runs of CI

Each run is `bash .ci/run` on a clean clone with an empty HOME, on 8 cores and 24 GB, five simulations at a time (six in df1859c). The minutes of each bench are the summed durations of its single-threaded runs, read from the run folders.

| Bench | Runs | af14724 | f42c046 | df1859c | a9295a3 |
|---|---|---|---|---|---|
| thresholds | 15 | 66.0 | 61.9 | 64.0 | 60.5 |
| pattern | 5 | 52.8 | 52.2 | 43.5 | 41.7 |
| powerup | 5 | 16.4 | 14.7 | 15.7 | 15.6 |
| verify_hold | 1 | 8.9 | 8.1 | 1.1 | 1.1 |
| verify_flip | 5 | 6.2 | 5.8 | 6.1 | 5.4 |
| powerup_forced | 1 | 1.7 | 1.8 | 1.7 | 1.9 |
| access | 1 | 1.5 | 1.5 | 1.8 | 1.5 |
| energy | 1 | 1.4 | 1.4 | 1.5 | 1.5 |
| program | 1 | 0.8 | 0.8 | 0.8 | 0.7 |
| model | 5 | | | 17.4 | 17.6 |
| flow, logic bench, reset test | 3 | | | 1.5 | 1.4 |
| spec in all | | 155.8 | 148.1 | 155.0 | 149.0 |
| planted faults, wall time | | | | 9.2 | 16.8 |
| CI wall time | | 36 min (stopped at its failing row) | 34 min 15 s | 36 min 42 s | 43 min 17 s |
| CI CPU time, everything included | | not printed | 151.4 min | 172.1 min | 185.0 min |

The run of af14724 shared the machine with three pattern runs and two other whole-circuit runs, and it failed the function row at ss, so .ci/run stopped before printing its times. The extracted slice has 152 devices as Magic draws them and 93 after the merge. The first CI of the whole circuit took 393 CPU-minutes and 91 minutes, so the change cut the CPU by 62% and the wall time by 62%. The wall time is still over the 30-minute aim.

The run of df1859c adds the model bench and its planted fault, whose model runs are most of the faults' 9 minutes. Its spec's simulations came to about 155 minutes and the whole run to 172.1 CPU-minutes, so the budget of 150 is missed by about 20, and the wall time by 6.7 minutes. The levers left are few: the pattern and threshold benches already read and program no more than their rows need, and a longer time step or shorter read slots either saved little or broke the search.

A second clean-clone CI, of df29999, which differs from df1859c only in documents, a test's inputs and a refactor of the search with the same reads, ended SIGNOFF OPEN as well, with 28 of 28 spec items passed, but took 45 min 11 s and 183.5 CPU-minutes on the same machine, its spec alone 2138 s against 1592 s. The same work thus varies by about 7% in CPU and 23% in wall time from run to run here.


The clean-clone CI of 565c90f lost four runs (energy and three powerup runs) to the kernel's out-of-memory killer, because other simulations of this project shared the machine, and failed threshold_resolution at ff (1.43%, note Threshold search left with a narrow interval); the CI of 2ba63bf failed threshold_bracketed at fs (8 of 48, same note). Neither printed its times. The CI of a9295a3 ended SIGNOFF OPEN with 28 of 28 spec items passed, alone on the machine. Its spec's simulations came to 149.0 CPU-minutes, within the budget, but the run as a whole took 185.0 CPU-minutes and 43 min 17 s: a second model fault was planted (the first one, which the model follows, stays in as a listed miss), and the sign-off tool runs each fault's five model runs one at a time, so the faults took 16.8 minutes of wall time and about 36 CPU-minutes.
