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

Every figure below is from the schematic with estimated wire loads, simulated as transistors in ngspice through `signoff sim signoff/ullage.toml BENCH --corner C` (one bench at one corner, outside CI) or taken from the first CI attempt, on the commits of 23 December 2026. The threshold searches at ss, ff, fs and sf used 7 steps per mode. The committed bench, which made the mismatch figures, uses 6, whose figures can differ by up to 1.6%. The whole `signoff run` has not yet completed on this state (see CI below). No layout exists yet, so no figure is from an extracted layout.

| Row | Limit | Worst figure | At | Status | Run |
|---|---|---|---|---|---|
| function_tt | 0 wrong bits | 0 | tt | met | pattern, tt |
| function | 0 wrong bits | 0 | ss, ff, fs, sf | met | pattern at each corner |
| read_threshold | 1 to 5 kohm | 1.97 to 3.09 kohm | fs (lowest), sf (highest) | met | thresholds at ss, ff, fs and sf (7-step search); tt below |
| read_threshold_mismatch | 1 to 5 kohm | 2.76 to 3.03 kohm | ss, samples 1 and 2 at -40 and 85 C | met in the samples run | thresholds at ss with mismatch (6-step search); samples 3 to 5 have not run outside CI |
| verify_threshold | 8 to 20 kohm | 11.1 to 16.8 kohm | ff (lowest), sf (highest) | met | thresholds at ss, ff, fs and sf (7-step search); tt below |
| verify_threshold_mismatch | 8 to 20 kohm | 15.2 to 16.5 kohm | ss, samples 1 and 2 at -40 and 85 C | met in the samples run | thresholds at ss with mismatch (6-step search); samples 3 to 5 have not run outside CI |
| program_current | at least 15 mA | 20.8 mA | ss, 85 C | met | program, first CI attempt |
| access_time | at most 20 ns | 10.6 ns | ss | met | access, first CI attempt |
| pfb_fall | at most 10 ns | 1.53 ns | ss | met | verify_flip at ss, ff, fs and sf with a two-clock RD pulse; 0.99 ns at tt with RD held |
| pfb_hold | at least 0.9 VDD | 0.998 VDD | ff | met | verify_hold, first CI attempt |
| read_energy | at most 400 pJ | 206 pJ | tt | met | energy, first CI attempt |
| powerup | at most 1 mA | 0.018 mA | fs | met | powerup at each corner |
| model_agreement | at most 10% | none | | pending: the model is not built | |
| read_fail_rate (stretch) | below 10 ppm | none | | not built, gates nothing | |
| logic_bench, logic_reset | 0 | none | | pending: not built | |
| slack and route rows | no negative slack, 0 violations, 5% derate | none | | pending: the flow is not built | |

At tt, each of the 24 columns reads at 2.58 kohm and verifies at 14.58 kohm, a ratio of 5.65 (thresholds at tt, outside CI, with DOUT sampled at the earlier time, which is right at tt).

### CPU and CI time

One whole-circuit read costs about 40 s of CPU: the thresholds bench at tt took 10.5 min for 14 reads and one parse of the circuit, on a machine shared with other runs. Parsing and expanding the kit models for the whole circuit takes 50 to 75 s and about 4.3 GB per run. The budget of 10 s per read is not met (see the note Whole-circuit CPU time, under doc/notes).

The first whole CI run on 8 cores stopped after 18 minutes with SIGNOFF FAIL. Ten of its runs were killed for memory and the multi-corner rows could not find the sequencer netlist, both since mended (see the note Sign-off runs killed for memory). `make check` now runs four simulations at a time. From the single-bench runs above, a whole run needs about 350 CPU-minutes, so CI is expected to take 90 to 110 minutes on 8 cores, over the 30-minute aim. That figure is an estimate, not a measurement.


## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys (with read_slang built in) and Python 3 with NumPy. The project also needs the sign-off tool `signoff`, which is installed on the build machines and is not part of this repository.

To run the pattern bench (program a word, verify it and read it back) at the typical corner:

```
make
```

To run what CI runs (the sequencer netlist, the generated decks, the measurement tests and the whole sign-off):

```
make check
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file for the leaf blocks (slice, sl_driver, rwl_boost, sense_ref, match_keeper), the generated array and the top level |
| rtl/, synth/ | The sequencer in SystemVerilog, its Yosys script and the writer of its transistor netlist |
| benches/ | The bench fuse models, the whole-circuit decks and their generator |
| design/ | gm/ID and FO4 delay tables of the kit's devices, with their generator |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review table and notes on design failures |
| tests/ | Tests of the benches' measurement code |
