# ullage-fuse

ullage-fuse is a 24-bit electrical-fuse one-time-programmable memory in SKY130 that holds the gain, offset and bias trim of an image sensor's column readout. One row of 24 dual-port fuse cells is programmed one bit at a time from the program pin VPGM (4.5 to 5.5 V) and read as a whole word from VDD (1.60 to 1.98 V), over -40 to 85 C.

Each column has a large program NMOS (MN1) and a small read NMOS (MN2) on the fuse. A read pulls the bitline up through a kit poly-resistor load against the fuse, and a clocked comparator decides the bitline against VREF = VDD/2. The load is strong in normal read and weak in program-verify read, so a fuse must be about five times more resistive to pass verify than to read 1. A fuse that passes verify keeps that factor as margin against drift. In verify, a dynamic matchline compares the word with the program data and drives one pin, PFB.

```
 VPGM ──┬──────────────────┐                                      VDD
        │            ┌─────┴─────┐ SL (shared fuse source line)
        │            │ sl_driver ├─────┬────────┬─ ··· ─┬
        │            └─────▲─────┘   fuse0    fuse1    fuse23
        │                  │           │ X0     │ X1     │ X23
 ┌──────┴──────────────────┴───────────┴────────┴────────┴─────────────────┐
 │ slice x24: MN1, MN2, VPGM level shifter, bitline precharge, strong and  │
 │ weak load, isolation devices, clocked comparator, SR latch, DOUT,       │
 │ matchline leg                                                           │
 └──▲──────────▲─────────────▲────────────▲──────────────┬─────────┬──────┘
    │ VREF     │ RWL         │ controls   │ PD[23:0]     │ MATCH   │ DOUT[23:0]
 ┌──┴───────┐ ┌┴──────────┐ ┌┴────────────┴───────┐  ┌───▼──────────┐
 │ sense_ref│ │ rwl_boost │ │ sequencer (logic)   │  │ match_keeper ├──► PFB
 └──────────┘ └───────────┘ └──▲──────────────────┘  └──────────────┘
                               CLK RST_N RD TM_EN PGM A[4:0] DIN
```

## Results

The figures below come from the whole CI run (`bash .ci/run` on a clean clone with an empty HOME, `signoff run -j 6` on a machine of 8 cores and 24 GB) of commit a9295a3, whose last line for signoff/ullage.toml was SIGNOFF OPEN: all 28 spec items passed, and its one failing item, the first planted model fault, which the model follows, is on the pending list. signoff/slice.toml ended SIGNOFF PASS: zero DRC errors and an LVS match for the slice and the row of 24, and 20.7 mA into a 100 ohm fuse from one extracted slice at ss, 85 C (slice_program). Every transistor row runs on the whole circuit with the bit slice as drawn by layout/slice.py and extracted by Magic with its wiring capacitance (fingers merged, see the note Extracted slice fingers), in all 24 columns, with the SL, VDD and VSS straps between them. The other blocks (sl_driver, rwl_boost, sense_ref, match_keeper, por) are schematics, which is why the sign-off table calls each figure "met on the schematic". The Logic column says how the sequencer was simulated: RTL is its SystemVerilog in Icarus through d_cosim behind kit output buffers, and cells is its kit standard-cell netlist as transistors.

| Row | Limit | Worst figure | At | Status | Source | Logic |
|---|---|---|---|---|---|---|
| function_tt, function | 0 wrong bits | 0 | every corner | met | extracted slice | RTL |
| read_threshold | 1 to 5 kohm | 2.06 to 3.04 kohm | fs (lowest), sf (highest) | met | extracted slice | RTL |
| read_threshold_mismatch | 1 to 5 kohm | 2.85 to 3.07 kohm | ss, 5 samples at -40 and 85 C | met | extracted slice | RTL |
| verify_threshold | 8 to 20 kohm | 11.5 to 17.3 kohm | fs (lowest), sf (highest) | met | extracted slice | RTL |
| verify_threshold_mismatch | 8 to 20 kohm | 15.3 to 17.4 kohm | ss, 5 samples at -40 and 85 C | met | extracted slice | RTL |
| program_current | at least 15 mA | 20.4 mA, column 23 | ss, 85 C | met | extracted slice | RTL |
| access_time | at most 20 ns | 12.05 ns, with RD set up 2.5 ns before E0 and blown fuses of 10 kohm | ss | met | extracted slice | cells |
| pfb_fall | at most 10 ns | 2.60 ns | ss | met | extracted slice | RTL |
| pfb_hold | at least 0.9 VDD | 0.994 VDD | ff | met | extracted slice | RTL |
| read_energy | at most 400 pJ | 236 pJ | tt | met | extracted slice | cells |
| powerup | at most 1 mA | 0.0135 mA | fs | met | extracted slice | cells |
| model_agreement | at most 10% | 1.26% | ff (0.34 to 1.11% elsewhere) | met | model against extracted slice | RTL |
| read_fail_rate (stretch) | below 10 ppm | 1.3e-4 ppm | sf | met | model | |
| logic_bench | 0 failures | 0 in 493725 checks | | met | Icarus | RTL |
| logic_reset | 0 unknown outputs | 0 in 42226 checks | | met | Icarus | RTL and cells |
| setup and hold slack | not negative, 5% derate | setup +0.034 ns slow, +0.741 ns fast; hold +0.262 ns slow, +0.221 ns fast | ss_n40C_1v60, ff_100C_1v95 | met | routed sequencer | cells |
| route violations | 0 | 0 | | met | routed sequencer | cells |

Rows of the project's own in signoff/ullage.toml, from the same run:

| Row | Limit | Worst figure | At | Status | Logic |
|---|---|---|---|---|---|
| threshold_resolution | half-width at most 0.5% | 0.19% | sf (0.056 to 0.12% elsewhere) | met | RTL |
| threshold_bracketed | 0 unbracketed | 0 | every corner | met | RTL |
| powerup_budget | at most 0.1 mA (the plan's) | 0.0135 mA | fs | met | cells |
| powerup_vpgm_idle | at most 100 uA | 6.8 uA | fs | met | cells |
| powerup_forced_fuse | at most 0.1 mA | 0.0047 mA | fs | met | cells |
| powerup_forced_vpgm | at most 100 uA | 7.0 uA | fs | met | cells |
| powerup_forced_state | SL_PGM at least 0.9 V at the start | 1.005 V | fs | met | cells |

Planted faults: the SL switch width (program_current), VR's hold device ten times too wide in the slice (model_agreement), SAEN one clock early in verify (logic_bench) and the layout slip of signoff/slice.toml are caught. The booster with a quarter of its capacitance, the first model fault, is not caught by model_agreement, because the model follows its sag (see the note Model's wordline load); it stays in as a listed miss in signoff/pending.

Runs outside CI, on the extracted slice with the RTL sequencer, each recorded in doc/design_review.rst:

| Run | Result |
|---|---|
| `make coupling` (finding 24), ss and ff, tree of commit 565c90f with the layout change of 1208120 (the search before its changes of 2ba63bf and a9295a3) | largest threshold shift 1.68% at ss (column 0, other fuses at 75 ohm) and 2.62% at ff (column 23, other fuses at 30 kohm), at most 1.01% for a read 15 ns after a read, against 2%, with 2 and 3 of the cases' brackets left open by DOUT: not met, listed |
| `make vref_data` (finding 24), ss, commit 1208120 | VREF at SAEN at most 0.38% from VDD/2 over 24 reads with every fuse at 30 kohm, then 75 ohm, then 30 kohm, and 0.56% of VDD/2 between the two data sets (0.95% before the slice's spines were moved apart) |
| `make sl_one_column` (findings 10 and 22), ff, commit f42c046 | far column's SL 23.6 mV up at SAEN with 22 columns at 75 ohm (50 mV allowed), read threshold -1.6% |
| `make vref_wake` (finding 13), ss, tree of commit cd735b8 | every read right from 0.5 us on, VREF at SAEN within 0.5% of VDD/2 from 6 us (0.11% low at 12 us) |
| `make crossings`, block benches at 10 corners | 4 misses at commits 6505ca3 and cd735b8: the booster's precharge well on a 100 ns power-up ramp (0.37 V at ss, 0.33 V at fs, 0.38 V at ss with 1.98 V) and a threshold shift of 2.25% at fs, 85 C with the other fuses at 30 kohm; see doc/crossings.md. The sl_driver and slice_read rows there predate the doubled SL pull-down of 565c90f, and only three of those runs were made again: sl_driver at ss and ff (pull-down 0.559 and 0.528 ohm, from 1.127 and 1.063) and slice_read at fs, 85 C with low resistors (1.33% with the other fuses at 30 kohm, -0.98% at 75 ohm) |

### CPU and CI time

That CI run took 43 min 17 s of wall time and 185.0 CPU-minutes (user plus system of everything it started, synthesis, layout, DRC, LVS, the flow and the tests included), on 8 cores and 24 GB with six simulations at a time, as .ci/run prints them. The spec's simulations came to about 149 minutes, summed from each single-threaded run's own duration: thresholds 60.5 (15 runs), pattern 41.7 (5), model 17.6 (5), powerup 15.6 (5), verify_flip 5.4 (5), and 8 for the rest; they took 25.5 minutes of wall time. The planted faults took another 16.8 minutes of wall time, most of it the two model faults, whose five model runs each the sign-off tool makes one at a time. Both figures miss their budgets, 30 minutes and 150 CPU-minutes, and stay on the pending list. The note CI cost lists each lever and each CI run. A whole-circuit run with the sequencer's transistors holds 3.4 GiB, one with its RTL 1.6 to 1.9 GiB.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys (with read_slang built in), Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, and Python 3 with NumPy and gdstk. Writing the layout pictures also needs the klayout module (`PYTHON_EXE`). The project also needs the sign-off tool `signoff`, which is installed on the build machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | the pattern bench (program a word, verify it, read it back) at the typical corner |
| `make netlist` | the sequencer as kit cells (Yosys), and its RTL compiled for co-simulation (Icarus) |
| `make layout` | draws the slice and the row of 24 slices into build/gds/ (layout/slice.py) |
| `make extract` | extracts the slice with Magic through signoff and merges its parallel fingers |
| `make tests` | the tests of the project's measurement and netlist code |
| `make check` | what CI runs: the above, then `signoff run` on every configuration in signoff/ |
| `make crossings` | every block bench at the five corners and the crossings, into doc/crossings.md |
| `make coupling`, `make sl_one_column`, `make vref_wake`, `make vref_data` | the whole-circuit runs of design review findings 24, 10, 13 and 24 again, outside CI |
| `make plots` | the layout pictures and the datasheet's plots in doc/, from a sign-off run folder (`RUN`, default build/signoff/ullage) |
| `signoff sim signoff/ullage.toml model --corner tt` | the sensing model's bench at one corner (block runs, a three-read whole-circuit search, the read-fail rate) |
| `python3 benches/logic.py sequencer`, `python3 benches/logic.py reset` | the sequencer against its reference model, and its reset test, in Icarus |
| `python3 flow/run.py DIR` | the sequencer through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners, in folder DIR |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file for the leaf blocks (slice, sl_driver, rwl_boost, sense_ref, match_keeper, por), the generated array, the row of slices for LVS, the top level, and the sequencer's RTL behind kit drivers |
| rtl/, synth/ | The sequencer in SystemVerilog, its scalar-pin shell for co-simulation, its Yosys script and the writer of its transistor netlist |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and script |
| model/ | The sensing model (sense.py) |
| layout/ | The slice and row drawing script, and the script of the layout pictures |
| benches/ | The bench fuse models, the whole-circuit decks, the threshold search, the model bench and its block decks, under blocks/ one deck per leaf block, and under logic/ the sequencer's reference model, bench and reset test |
| tools/ | The array netlist writer, the finger merger and the crossing runner |
| design/ | gm/ID and FO4 delay tables of the kit's devices, with their generator |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | The datasheet, the design review table, the crossing table, the plots and their script, and notes on design failures |
| tests/ | Tests of the measurement code, their small inputs in cases/, and the planted faults in faults/ |
