# ullage-fuse datasheet

ullage-fuse is a 24-bit electrical-fuse one-time-programmable memory in SKY130 that holds the gain, offset and bias trim of an image sensor's column readout. You program one bit at a time from the program pin VPGM and read the whole word from VDD. A blown fuse reads 1.

Each column has a large program NMOS (MN1) and a small read NMOS (MN2) on its fuse. A read pulls the bitline up through a kit poly-resistor load against the fuse, and a clocked comparator decides the bitline against VREF = VDD/2, so the sensed threshold (the fuse resistance at which DOUT flips) is a resistor ratio and does not follow the transistor thresholds. The strong load sets the read threshold. The weak load, used in program-verify read, sets a threshold about five times higher, so a fuse that passes verify can drift down by that factor before it reads wrong. In verify, a dynamic matchline compares the word with the program data and drives one pin, PFB. Thresholds are untrimmed.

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

The figures in this datasheet come from the clean-clone CI run of commit a9295a3, unless a paragraph names another run. Every figure says whether it comes from the model, the schematic or the extracted slice.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.60 to 1.98 V | read supply and logic |
| VPGM | supply | 4.5 to 5.5 V while programming | may be 0 V at any other time |
| VSS | supply | 0 V | |
| CLK | input | VDD | 200 MHz, rising edge |
| RST_N | input | VDD | asynchronous, active low, clears PD and DOUT |
| RD, TM_EN | input | VDD | set up 1 ns before a CLK rising edge and held 0.5 ns after it (TM_EN with RD selects a verify read) |
| PGM | input | VDD | set up 1 ns before a CLK rising edge and held 0.5 ns after it, and its width sets the program time |
| A[4:0], DIN | input | VDD | registered at the edge that samples PGM rising |
| DOUT[23:0] | output | VDD | held until the next read or reset |
| PFB | output | VDD | high for pass, valid from 10 ns after COMP_EN rises until RD or TM_EN is sampled low, and for at least three clocks |

## Operating conditions

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| VDD | 1.60 | 1.98 | V | |
| VPGM while programming | 4.5 | 5.5 | V | |
| VPGM at other times | 0 | 5.5 | V | reads work with VPGM at 0 V |
| Junction temperature | -40 | 85 | C | |
| CLK frequency | | 200 | MHz | every figure below is at 200 MHz |
| Input setup to CLK rising | 1 | | ns | RD, TM_EN, PGM, A[4:0], DIN |
| Input hold after CLK rising | 0.5 | | ns | RD, TM_EN, PGM, A[4:0], DIN |
| Unblown fuse | 50 | 100 | ohm | bench fuse model |
| Blown fuse | | | | tens of kohm (bench fuse model) |
| DOUT load | | 20 | fF | plus one kit flip-flop input |
| PFB load | | 0.5 | pF | |

## Timing

![Read, verify read and program of column 5, from the RTL sequencer in Icarus](timing.png)

The waveforms above come from the sequencer's RTL (rtl/sequencer.sv of commit df1859c) in Icarus, driven by doc/timing_tb.sv with every input changed half a clock before the edge that samples it.

**Read.** Hold RD high at a CLK rising edge E0 while the memory is idle. At E0 the bitline precharge (BLPRE) is released, the strong load (STRONG_N) and the boosted read wordline (RWL_EN) turn on, and at E1 SAEN strobes the comparators, whose SR latches set DOUT. The load and the wordline turn off at the falling edge after E1. Each comparator has sampled its inputs onto hold capacitors by then, so SAEN stays high until E2 and a comparator with a small input has the whole clock to resolve. A held RD reads once, and the memory is idle again once RD is sampled low. DOUT is valid 12.05 ns after RD rises at the slow corner, with RD set up 2.5 ns before E0 and blown fuses of 10 kohm (access row, which times only the bits that rise). DOUT follows E0, not RD, so an RD that rises earlier in the clock period takes that much longer.

**Program-verify read.** Hold RD and TM_EN high together. The weak load (WEAK_N) is used, and SAEN strobes at E2, because the weak bitline settles more slowly, and stays high until E3. COMP_EN rises at E3, and the matchline compares DOUT with the program data register PD. PFB stays high if every bit matches and falls within 10 ns if any bit differs. RD and TM_EN are latched when sampled, so a request as short as one clock still runs the whole verify, and COMP_EN stays high for at least three clocks.

**Program.** Set A and DIN and raise PGM. At the first edge that samples PGM high after it was low, A and DIN are registered, and DIN is written into PD[A] one clock later. If the memory is idle and RD is not sampled at the same edge, the program starts. One clock apart, the source-line pull-down turns off (SL_PD), the source line is switched to VPGM (SL_PGM), and the program NMOS of column A turns on (PGM_COL) if DIN is 1. When PGM is sampled low, these steps are undone in reverse order, one clock each. The program time is the width of PGM. No blow time is given here, because the fuse is a bench model. A and DIN may change once PGM has been sampled high, because the decoder uses their registered values.

| Timing | Value | Figure in run a9295a3 |
|---|---|---|
| RD to valid DOUT, 1.60 V, ss, -40 C | at most 20 ns | 12.05 ns, with RD set up 2.5 ns before E0 and blown fuses of 10 kohm |
| SAEN after E0, read | 1 clock, high for 1 clock | |
| SAEN after E0, verify read | 2 clocks, high for 1 clock | |
| PFB fall after COMP_EN, one flipped bit | at most 10 ns | 2.60 ns (ss) |
| PFB with a matched word, over 1 us at ff, 85 C | at least 0.9 VDD | 0.994 VDD |

**Refused requests.** An address from 24 to 31 selects no column and leaves PD unchanged. A PGM that rises during a read or at the same edge as RD is refused until PGM is sampled low again. An RD raised during a program or a read waits, and its read runs when the memory is idle. One read and one verify request can wait together, and they run in the order you made them. A second request of a kind that is already waiting joins it. Note that every sampled rise of PGM writes PD[A], so a refused program fails its verify.

## Results

The whole-circuit rows run on ullage_top with the bit slice as drawn by layout/slice.py and extracted by Magic with its wiring capacitance, in all 24 columns with the SL, VDD and VSS strap resistance between them. The other blocks (sl_driver, rwl_boost, sense_ref, match_keeper, por) are schematics with estimated wire loads, which is why the sign-off table calls each figure "met on the schematic". The Logic column says how the sequencer was simulated. RTL is its SystemVerilog in Icarus through ngspice's d_cosim behind kit output buffers, and cells is its kit standard-cell netlist as transistors. The sign-off of signoff/ullage.toml in run a9295a3 ended SIGNOFF OPEN, with its one failing item, the first planted model fault, which the model follows, on the pending list.

| Row | Limit | Typical (tt) | Worst | At | Source | Logic |
|---|---|---|---|---|---|---|
| function (pattern bench) | 0 wrong bits | 0 | 0 | every corner | extracted slice | RTL |
| read_threshold | 1 to 5 kohm | 2.53 to 2.54 kohm | 2.06 / 3.04 kohm | fs / sf | extracted slice | RTL |
| read_threshold_mismatch | 1 to 5 kohm | | 2.85 / 3.07 kohm | ss, 85 C / ss, 85 C | extracted slice | RTL |
| verify_threshold | 8 to 20 kohm | 14.1 to 14.2 kohm | 11.5 / 17.3 kohm | fs / sf | extracted slice | RTL |
| verify_threshold_mismatch | 8 to 20 kohm | | 15.3 / 17.4 kohm | ss, -40 C / ss, 85 C | extracted slice | RTL |
| program_current | at least 15 mA | | 20.4 mA | ss, 85 C, VPGM 4.5 V, column 23 | extracted slice | RTL |
| slice_program_current | at least 15 mA | | 20.7 mA | ss, 85 C, one slice | extracted slice | none |
| access_time | at most 20 ns | | 12.05 ns, with RD set up 2.5 ns before E0 and blown fuses of 10 kohm | ss | extracted slice | cells |
| pfb_fall | at most 10 ns | 1.65 ns | 2.60 ns | ss | extracted slice | RTL |
| pfb_hold | at least 0.9 VDD | | 0.994 VDD | ff | extracted slice | RTL |
| read_energy | at most 400 pJ | 236 pJ | | tt | extracted slice | cells |
| powerup (fuse current) | at most 1 mA | 0.0066 mA | 0.0135 mA | fs | extracted slice | cells |
| powerup_vpgm_idle | at most 100 uA | 4.2 uA | 6.8 uA | fs | extracted slice | cells |
| model_agreement | at most 10% | 1.11% | 1.26% | ff | model against extracted slice | RTL |
| read_fail_rate (stretch) | below 10 ppm | 3.5e-6 ppm | 1.3e-4 ppm | sf | model | |
| logic_bench | 0 failures | | 0 in 493725 checks | | Icarus | RTL |
| logic_reset | 0 unknown outputs | | 0 in 42226 checks | | Icarus | RTL and cells |
| setup slack, slow / fast | not negative | | +0.034 / +0.741 ns | ss_n40C_1v60 / ff_100C_1v95, 5% derate | routed sequencer | cells |
| hold slack, slow / fast | not negative | | +0.262 / +0.221 ns | ss_n40C_1v60 / ff_100C_1v95, 5% derate | routed sequencer | cells |
| route violations | 0 | | 0 | | routed sequencer | cells |

The slice_program_current row comes from signoff/slice.toml, in which the slice also has zero DRC errors and an LVS match (93 devices), and the row of 24 slices an LVS match (2232 devices). The setup slack at the slow corner is thin. Its worst path runs from RD to the idle flip-flop within the 1 ns input set-up.

## Thresholds over corners and temperature

![Read and verify thresholds of every column at each corner and each ss mismatch sample, run a9295a3](thresholds.png)

Each corner runs at its own supply and temperature (tt 1.80 V, 25 C; ss 1.60 V, -40 C; ff 1.98 V, 85 C; fs 1.60 V, -40 C; sf 1.60 V, 85 C). The mismatch runs are five fixed-seed samples at ss and 1.60 V at each end of the temperature range. The dashed lines are the specification's limits.

| Run | Read threshold | Verify threshold | Verify over read |
|---|---|---|---|
| tt | 2.53 to 2.54 kohm | 14.1 to 14.2 kohm | 5.6 |
| ss | 2.94 kohm | 15.9 kohm | 5.4 |
| ff | 2.13 to 2.14 kohm | 12.0 to 12.1 kohm | 5.6 |
| fs | 2.06 to 2.07 kohm | 11.5 to 11.6 kohm | 5.6 |
| sf | 3.03 to 3.04 kohm | 17.3 kohm | 5.7 |
| ss, -40 C, 5 samples | 2.86 to 3.05 kohm | 15.3 to 16.2 kohm | 5.2 to 5.6 |
| ss, 85 C, 5 samples | 2.85 to 3.07 kohm | 16.1 to 17.4 kohm | 5.5 to 5.9 |

The read threshold follows the poly resistor's corner, lowest with low resistors (ff, fs) and highest with high ones (ss, sf). The verify threshold rises by about 7% from -40 to 85 C at ss, while the read threshold hardly moves. Every column's verify threshold is at least 5.2 times its read threshold.

Each threshold is found by a search of six reads, and DOUT brackets it to within 0.056% (tt) to 0.19% (sf) at the five corners. In the mismatch samples every threshold was bracketed by DOUT, to within 1.1 to 2.3%, because the columns no longer share one offset there. Two effects outside CI also move the threshold. A column's threshold moves by up to 1.68% at ss and 2.62% at ff with the other 23 fuses at 75 ohm or 30 kohm, and by at most 1.01% in a read 15 ns after a read, against 2% (make coupling on the tree of 565c90f with the layout change of 1208120, extracted slice, RTL sequencer; listed as open). The data reach the threshold through the shared SL pull-down, now twice as wide, and through the slice's wiring between the bitline's and VREF's sides, now 2.98 fF: with every fuse at 30 kohm VREF at SAEN stands 0.26 to 0.38% above VDD/2 at ss, and with every fuse at 75 ohm 0.21 to 0.26% below (make vref_data, commit 1208120). VREF at SAEN settles 0.11% below VDD/2 at ss after power-up (make vref_wake, tree of cd735b8).

## Program current

The program NMOS of column 23, the column farthest from sl_driver, drives 20.4 mA into a 100 ohm fuse at VPGM 4.5 V, ss, 85 C, through the SL, VDD and VSS straps (program row, extracted slice, RTL sequencer). An unselected neighbour carried 0.07 uA in the same run. One extracted slice with the schematic sl_driver gives 20.7 mA under the same conditions (slice_program_current).

## PFB

With one flipped bit, PFB falls 1.31 ns (ff) to 2.60 ns (ss) after COMP_EN rises (verify_flip at each corner, with a verify request of two clocks). With a matched word held in verify for 1 us at ff, 85 C, PFB stays at 0.994 VDD or above, because the latch-back keeper holds MATCH against the leakage of the 24 legs (verify_hold, with the clock stopped once COMP_EN is up).

## Read energy

One read of an unblown word takes 236 pJ from the supplies at tt, 1.80 V, 25 C (energy bench, extracted slice, sequencer as cells).

## Power-up and wake time

While VDD is absent, an interlock holds every program gate low and the source-line switch off whatever VPGM does, and a power-on reset in the VDD domain holds the sequencer in reset until VDD is valid. With every fuse at 75 ohm, ramps of 100 ns and 10 us in either order, and RST_N low or high, the largest fuse current during power-up was 0.0135 mA at fs (powerup row, sequencer as cells). With the dangerous register states forced at VDD 1.0 V it was 0.0047 mA at fs (powerup_forced). VPGM drew at most 7.0 uA once both supplies were up.

VREF comes from an always-on divider on 12 pF of decoupling, half of it to VDD and half to VSS. A word read 0.5 to 12 us after a 100 ns supply ramp at ss came out right every time. Against VDD at the same moment, VREF at SAEN was 2.9% low at 2 us, 0.23% low at 6 us and 0.11 to 0.14% low from 8 us on (make vref_wake at ss, extracted slice, RTL sequencer). Wait at least 6 us after VDD is stable before a read whose threshold must hold to the figures above.

## Sensing model

model/sense.py computes each threshold from the bitline divider as

R_th = R_load (VREF + V_os) / (VDD - VREF - V_os) - R_MN2 - ΔR_SL,

with the bitline's and VREF's settling at SAEN as terms of their own. The model bench (`model`) takes every parameter from block runs at the same corner: the load branch and its switch at VREF from slow ramps of X in 12 slices, MN2's resistance at the threshold current, the SL pull-down and strap resistance from a current ramp, the comparators' shared offset and VREF at SAEN from a read-path run of 12 slices with the periphery (sl_driver, rwl_boost, sense_ref, match_keeper) and stand-in control timing through kit drivers, and the offset sigma from a fixed-seed mismatch run of the same read path. The read path loads RWL with the wordline devices and RWL wiring of the 12 columns that it does not simulate, written from the slice in the netlist that runs. The offset, VREF and the settling are all taken 50 ps before SAEN, the instant at which the sample gates close on the comparator's inputs (the note Model's offset taken at the strobe). The bench then searches the read threshold of every column on the whole circuit in three reads and compares.

The table comes from the model bench in run a9295a3. The transistor thresholds are those of the bench's own three-read search on the whole circuit (extracted slice, RTL sequencer).

| Corner | Model read threshold | Transistors, read | Largest error | Offset sigma | Read-fail rate |
|---|---|---|---|---|---|
| tt | 2.55 kohm | 2.52 to 2.54 kohm | 1.11% | 1.25 mV (grid pitch) | 3.5e-6 ppm |
| ss | 2.95 kohm | 2.94 kohm | 0.34% | 1.25 mV (grid pitch) | 9.0e-5 ppm |
| ff | 2.15 kohm | 2.13 to 2.14 kohm | 1.26% | 1.25 mV (grid pitch) | 5.6e-8 ppm |
| fs | 2.05 kohm | 2.06 to 2.07 kohm | 0.75% | 1.25 mV (grid pitch) | 1.7e-8 ppm |
| sf | 3.00 kohm | 3.03 to 3.04 kohm | 1.06% | 1.25 mV (grid pitch) | 1.3e-4 ppm |

The offset sigma comes from 48 decisions of 12 slices. Where they split at a single bitline lead, the fit has no spread to measure, and the grid's pitch of 1.25 mV stands in for it. That happened at every corner, while the input pair's area puts the comparators' offset sigma near 4 mV at ss, so the rates are optimistic. The noise term is an estimate from a .noise run of one column while it samples, integrated to 100 GHz (164 to 212 uV), because ngspice has no periodic noise analysis. The verify threshold's spread is taken equal to the read threshold's, and the rate after verify treats the verified population as independent of the read threshold's spread.

## Read-fail rate

![Read-fail rate against the blown population's median, model bench, run a9295a3](read_fail.png)

The model integrates a log-normal blown population below the read threshold, with the threshold's own spread from the offset sigma, the load's mismatch and the comparator's input-referred noise. For the specification's population (median 20 kohm, sigma of ln R 0.3) the rate is at most 1.3e-4 ppm (sf), against the stretch goal of 10 ppm, and no fuse that passed verify reads wrong in the model at any corner. The plot shows how fast the rate rises as the population's median drifts down. At ss the model gives 24 ppm for a median of 10 kohm and 3.9e4 ppm for 5 kohm.

## Layout

![The bit slice](slice.png) ![The left end of the row of 24 slices](slice_row_end.png)

The bit slice is drawn by layout/slice.py at a column pitch of 25 um and is 177.7 um tall, 4443.5 um² in run a9295a3. The row of 24 slices with a dummy end cell at each side is 612 um long and 108,777 um² (0.109 mm²). MN1 and its level shifter sit in a guard ring of their own, and the SL, VDD and VSS straps run on met5 across the row. The fuse link is a bench model and is not drawn, and its two ends are the slice's SL strap and pin X. sl_driver, rwl_boost, sense_ref, match_keeper, por and the sequencer are not drawn yet, so the area of the whole memory is not known.

## Regenerating the plots

doc/thresholds.png, doc/read_fail.png and doc/timing.png are written by doc/plots.py. Give it the sign-off run folder of signoff/ullage.toml and the commit of that run, which it prints in each title. The timing plot uses rtl/sequencer.sv of the tree that holds the run folder, unless you name another file with --rtl.

```
python3 doc/plots.py build/signoff/ullage --commit a9295a3
```

The script writes every plot that it can and exits with an error naming each plot that it could not make (for example the read-fail plot when the run holds no model bench). tests/test_plots.py tests its parsing of the logs and of the VCD.

## Changes from the original design

The design follows the dual-port cell, the variable pull-up load and the dynamic pseudo-NMOS matchline comparator of the 24-bit eFuse memory described in Design of High-Reliability eFuse OTP Memory for PMICs (Journal of the Korea Institute of Information and Communication Engineering, vol. 16, no. 7, 2012), section II. That design runs from one 4.5 to 5.5 V supply, with 5 V devices only, in a 0.35 um BCD process. The changes below follow from reading at 1.60 to 1.98 V in SKY130.

| Change | Original (section II) | Reason |
|---|---|---|
| Separate read supply (VDD, 1.60 to 1.98 V) and program pin (VPGM, 4.5 to 5.5 V) | one supply, 5.5 V to program and 4.5 to 5.5 V to read | The read runs from the image sensor's 1.8 V core supply, while programming needs 4.5 to 5.5 V |
| g5v0d10v5 devices on the fuse, bitline and VPGM domain, 1.8 V devices only behind isolation devices | 5 V devices everywhere | Only thick-oxide devices stand VPGM, and no 1.8 V device on the bitline's side sees more than VDD, because SB is held at VSS whenever RWL is low. MATCH rises above VDD each time COMP_EN rises, until the keeper returns it, so the matchline legs' 1.8 V devices then see more than VDD |
| Read wordline bootstrapped to about twice VDD by rwl_boost | RWL at 0.67 VDD | The thick-oxide thresholds (near 0.95 V at ss, -40 C) leave MN2 too little overdrive at 1.60 V |
| Clocked comparator against VREF = VDD/2 from an always-on divider, with an SR latch | DOUT buffer that senses the bitline after SAENb | A thick-oxide sense stage cannot resolve a bitline near 0.8 V at 1.60 V within a clock, and its trip point moves with process. The comparator turns the threshold into a resistor ratio |
| Kit poly-resistor loads with PMOS switches, verify threshold 5.0 to 6.0 times the read threshold | PMOS loads MP1 and MP2, verify 8 to 15 kohm and read 2 to 5 kohm over corners (section III) | A resistor load holds the ratio over process and temperature, and the wider ratio leaves more margin for a fuse that drifts down after verify |
| Source-line pull-down driven from VDD, an interlock that clears every VPGM level shifter while VDD is absent, and a power-on reset | none described | Reads must work with VPGM at 0 V, and no fuse may carry current while the supplies ramp in either order or from any register state |
| A and DIN registered at the sampled rise of PGM, programs started only on a PGM rise, read requests latched | A[4:0] decoded directly, DIN held in a level-sensitive latch | A and DIN may change as PGM falls without sending current through another fuse, a refused program cannot start late, and a short verify request always shows its result on PFB |

The original's layout is 289.9 um by 163.65 um (0.0475 mm²) for the whole memory (section III). The drawn row of slices alone is larger, because the thick-oxide program NMOS and the comparator, isolation devices and resistor loads of each column take a 25 um pitch.
