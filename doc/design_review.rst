Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand, with the kit's model files, and reported only faults
they could show. Every finding changed the plan and none eased a limit. A second
reading of the plan added cases 17 to 19, a review of the first whole circuit
added cases 20 to 26, and the sequencer's own bench and flow added cases 27 and 28. The table gives each case, its severity,
the fix, and the bench or run that covers it with its result where it has run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A thick-oxide sense inverter cannot resolve a bitline near 0.8 V at ss,
       1.60 V, -40 C within a clock, so the verify threshold lands at 22 to 26 kohm.
     - Fatal
     - The bitline passes through a g5v0d10v5 isolation NMOS gated by the boosted
       RWL to a clocked comparator of 1.8 V devices (nfet_01v8_lvt inputs) that
       decides against VREF = VDD/2.
     - thresholds bench at every corner, and its mismatch rows at ss, -40 and 85 C.
       Read 1.97 to 3.09 kohm and verify 11.1 to 16.8 kohm over the five corners
       (schematic, single-bench runs).
   * - 2
     - With VPGM at 0 V, an SL pull-down driven from the VPGM level shifter leaves SL
       floating near 0.85 V, and every bit reads 1.
     - Fatal
     - The SL pull-down (3.6 mm at L 0.5 um) is driven from VDD logic and is on
       whenever no program runs. Only the SL PMOS uses a level shifter.
     - pattern bench, read with VPGM at 0 V, at every corner. No wrong bit at any
       of the five corners (schematic).
   * - 3
     - The kit section fs is slow NMOS with fast PMOS, so a level shifter that passes
       at sf can fail to turn MN1 on at fs, 1.60 V, VPGM 5.5 V, -40 C.
     - Serious
     - The fs corner is 1.60 V, -40 C, VPGM 5.5 V, and the shifters are sized there.
     - program, powerup and pattern rows at fs. Pattern at fs has no wrong bit,
       and the MN1 shifter still flips at 22% of its input width at fs (slice
       bench, outside CI).
   * - 4
     - The threshold budgets did not add up once the resistor spread (+17.5% to
       -17%) and the inverter trip spread were counted.
     - Serious
     - The comparator makes the trip a resistor ratio. Loads of 2.9 and 13.5 kohm
       give read 1.5 to 3.5 kohm and verify 9.9 to 16.6 kohm.
     - thresholds rows at every corner and with mismatch. Verify is at least 5.4
       times read at every corner.
   * - 5
     - A PGM refused because RD rose with it blows its fuse one clock later, since
       PGM is a level.
     - Serious
     - A program runs only when PGM is sampled high after being sampled low while
       idle.
     - pattern bench (refused program at address 27, every fuse checked). No fuse
       changed at any corner.
   * - 6
     - DOUT latched on the same edge that collapsed the bitline, so a drifted fuse
       read depended on two path delays.
     - Serious
     - The comparator decides at SAEN and an SR latch holds DOUT. The load, RWL and
       precharge change only at the following falling edge.
     - access bench; thresholds bench at ss and ff.
   * - 7
     - The weak load's bitline time constant is near 1 ns, too slow for a decision
       2.5 ns after the load turns on.
     - Serious
     - SAEN rises one clock after the load turns on in read, two clocks in verify.
     - thresholds rows.
   * - 8
     - The CPU budget covered one thresholds run, while the limits imply about 25
       run-equivalents plus two long benches.
     - Serious
     - Only the 1 bits are programmed, with a short blow time in the bench fuse.
       The hold bench runs at its one corner. The CPU of one whole-circuit read
       and the CI wall time are recorded in the README.
     - CI wall time.
   * - 9
     - A VPGM level shifter set during power-up with VPGM first cannot be cleared
       once the interlock releases.
     - Serious
     - The interlock signal CLR_HV clears the latches of every VPGM level shifter
       while VDD is absent.
     - powerup bench, both supply orders, at every corner. The largest fuse
       current is 0.005 to 0.018 mA over the five corners (schematic).
   * - 10
     - SL rises 35 mV when 24 unblown columns read at ff or sf.
     - Minor
     - 35 mV is budgeted, a threshold shift of at most 5%.
     - make sl_one_column: the coupling bench at ff, in which columns 0 and 23 are
       searched while the other 22 columns read at 75 ohm, on the extracted array
       with its straps. The far column's SL stood 23.6 mV up at SAEN (16.2 mV at
       ss), and its read threshold moved by -1.6% against the plain search, within
       the 50 mV and 6% of the plan.
   * - 11
     - Matchline legs draw DC current whenever COMP_EN is low and DOUT differs
       from PD.
     - Minor
     - Each leg has a footer gated by COMP_EN.
     - Not yet measured. The supply current after a read of a programmed word is
       to be taken from a transient.
   * - 12
     - Comparator kickback on the shared VREF line can disturb neighbours that
       resolve later.
     - Minor
     - VREF reaches each comparator through an isolation device matched to the
       bitline's, on a 2.4 pF kit MIM decoupling capacitor.
     - thresholds bench with all 24 columns deciding at once.
   * - 13
     - VREF had no settling budget. A divider switched on at each read cannot settle
       its decoupling capacitor within 5 ns.
     - Serious
     - The divider is always on, so VREF settles once after power-up. The wake
       time goes in the datasheet.
     - make vref_wake: reads of a word with its 1 bits at 4 kohm, 0.5, 1, 2, 4,
       6, 8, 10 and 12 us after a 100 ns supply ramp at ss (extracted slice, RTL
       sequencer, SAEN held for a whole clock). Every read gave the right word.
       Against VDD at the same moment, VREF at SAEN was 9.2%, 6.2%, 2.9%, 0.69%
       and 0.23% low at the first five reads and 0.14%, 0.12% and 0.11% low at
       8, 10 and 12 us, so the wake time is 6 us. Against VDD before the read,
       which the read current pulls 0.58% down through the bench's 1 ohm supply,
       the same reads settle at 0.69% low (note VREF judged against the idle
       supply in the wake-time run).
   * - 14
     - A refused request could not be seen, so a verify could pass when none ran.
     - Serious
     - RD is latched and runs whenever the sequencer is idle. Only PGM is
       edge-qualified. Every sampled PGM rise writes PD[A]. RST_N clears DOUT
       before each read in the pattern bench.
     - pattern bench (verify requested during a program). Passed at every corner.
   * - 15
     - The corners missed the lowest read threshold (weak MN2, low resistors), and
       the purpose given for sf was wrong.
     - Minor
     - fs takes low resistors. sf is 1.60 V, 85 C, high resistors.
     - thresholds rows at fs and sf.
   * - 16
     - The verify upper bound left out the load switch, and the weak bitline got
       3.3 time constants.
     - Minor
     - SAEN at E2 in verify, and the switch is carried in the budget.
     - thresholds rows.
   * - 17
     - A and DIN changed as PGM falls reach a decoder fed from the pins while SL
       is still at VPGM, so the next column carries program current.
     - Serious
     - A and DIN are registered at the sampled rise of PGM. Each column's program
       enable is one AND gate of the pgm_column flip-flop and a select decoded from
       the registered address and data. These load only at edges that follow a
       sample of PGM low, while pgm_column is low, so the enable cannot glitch.
     - pattern bench: A moves to an intact column as each PGM falls, and the peak
       current of every intact fuse is held under 1 mA. Passed at every corner.
   * - 18
     - Transistor rows run on a schematic array with wire estimates, so a resistive
       drawn SL would never move a figure.
     - Serious
     - The slice is to be drawn, extracted and arrayed, with its own configuration
       of kind analog for DRC and LVS.
     - Drawn by layout/slice.py, DRC-clean and LVS-matched in signoff/slice.toml,
       and every transistor row of signoff/ullage.toml runs on the extracted slice
       (152 extracted devices, merged to 93 by finger).
   * - 19
     - A verify RD pulse of two clocks, or one raised and dropped during a program,
       leaves COMP_EN low, so PFB reports pass for a failed fuse.
     - Serious
     - RD and TM_EN are latched when sampled, also during a program, and COMP_EN
       stays high for at least three clocks whatever RD does.
     - pattern bench (verify requested during a program's last steps), and the
       verify_flip bench, whose RD and TM_EN last two clocks only. PFB fell within
       1.6 ns of COMP_EN at every corner that has run.
   * - 20
     - A budget of 10 s of CPU for one whole-circuit read could not be met by the
       levers listed, because one read's cost follows the device count.
     - Serious
     - One read's CPU is recorded and the budget is the CPU of the whole CI run.
       The sequencer runs as RTL in Icarus behind kit drivers wherever its own
       delays do not count, and the extracted slice's fingers are merged.
     - CI wall and CPU time, printed by .ci/run and listed run by run in the note
       CI cost: 34 min 15 s and 151.4 CPU-minutes on 8 cores, of which about 148
       are simulation. The wall time misses the 30-minute aim and is listed.
   * - 21
     - 200 CPU-minutes and 30 minutes of wall time contradicted each other.
     - Serious
     - At most 150 CPU-minutes, and a threshold search of at most 6 reads a run:
       a spread read, a read placed from it, and a read that spreads the columns
       over what is left, decided by DOUT.
     - thresholds bench (6 reads), in CI: widest bracket 0.04% at tt, 0.08% at
       ff, 0.07% at fs, 0.44% at sf and 1.26% at ss, with 3 thresholds unbracketed
       at sf. The ss and sf figures are listed in signoff/pending. The CI run took
       151.4 CPU-minutes and 34 minutes on 8 cores.
   * - 22
     - The example strap missed 2 ohm, and the SL budget left the strap out.
     - Minor
     - SL, VDD and VSS straps on met5, 13 um wide at a 25 um pitch, so 23 pitches
       come to 44 squares. tools/make_array.py reads the widths and the pitch from
       layout/slice.py and takes the kit's met5 model, which follows the corner.
     - make sl_one_column (coupling bench at ff, extracted slice): 23.6 mV on the
       far column's SL with the other columns at 75 ohm, against 50 mV.
   * - 23
     - The array model put resistance on VSS only, while VDD carries the read
       current.
     - Minor
     - VDD, SL and VSS all have their strap resistance between columns.
     - thresholds rows on the extracted array. At tt column 0 and column 23 read
       within 0.1% of each other (2.788 to 2.790 kohm).
   * - 24
     - The shared VREF line couples the 24 comparators, so a column's threshold
       followed the other columns' data and the read before.
     - Serious
     - Each comparator samples SB and VR onto hold capacitors through gates that
       open before the strobe, so its kickback stays on its own inputs. VREF's
       decoupling returns half to VDD and half to VSS, so VREF follows VDD/2 when a
       read pulls VDD down.
     - make coupling (columns 0 and 23 with the other columns at 75 ohm and
       30 kohm, and a read straight after a read, at ss and ff; extracted slice,
       RTL sequencer). Before the repair of row 29 the largest shift was 2.45% at
       ff and 5.5% at ss (a read 15 ns after a read). With SAEN held for a whole
       clock the read after a read moves by at most 0.90%, and the neighbours'
       data by up to 2.02% at ss and 2.66% at ff (column 23, read, neighbours at
       30 kohm), with brackets up to 0.64% wide. The slice_read block bench at fs,
       85 C put the shift on the SL driver's read pull-down (2.25%, and 0.46% with SL
       held at 0 V), so the pull-down was doubled (note Neighbours' data through the
       SL pull-down): 1.33% in that bench, but in make coupling still up to 2.09% at
       ss and 2.17% at ff. make vref_data then found the bitline levels reaching VREF
       through the slice's wiring (row 30); with that mended, make coupling gave up
       to 1.68% at ss and 2.62% at ff, with 2 and 3 of the cases' brackets left open
       by DOUT. Not met against 2% after three attempts, listed in signoff/pending.
   * - 25
     - There was no power-on reset, so with RST_N high the flip-flops' power-up
       state could short VPGM to VSS or program a fuse.
     - Serious
     - A power-on reset in the VDD domain (spice/por.spice) holds the sequencer in
       reset until VDD is valid, and the level shifters' clear is released about
       100 ns after it.
     - powerup bench (100 ns and 10 us ramps, both orders, RST_N low and high,
       sequencer as kit cells) and powerup_forced bench (SL switch, SL pull-down,
       column 0 and its data 1 forced at VDD 1.0 V with RST_N high, both orders,
       at fs). In CI the largest fuse current was 0.015 mA (powerup, ss) and
       0.005 mA (powerup_forced, fs), and VPGM drew at most 7.0 uA afterwards
       (extracted slice).
   * - 26
     - The program bench measured the column nearest the SL driver, and the array
       had no VSS strap.
     - Moderate
     - The program bench programs column 23 through the SL, VDD and VSS straps.
     - program row: 20.4 mA at ss, 85 C, VPGM 4.5 V (extracted slice, RTL
       sequencer, CI).
   * - 27
     - The sequencer kept one waiting request. A read and then a verify requested
       during a program, or a verify requested at the edge where a waiting read
       started, lost the verify, so COMP_EN stayed low and PFB reported a pass.
     - Serious
     - One read and one verify can wait together and run in the order they were
       made (rtl/sequencer.sv). A request of a kind already waiting joins it.
     - logic_bench: the sequencer against its reference model over every sequence
       of the Operation section, the refused inputs, resets mid-sequence and 20000
       random cycles from a fixed seed, 0 failures in 493725 checks (Icarus).
   * - 28
     - With the inputs held only up to the clock edge, the routed sequencer failed
       hold by 0.42 ns at the slow corner, because the clock tree's 0.8 ns delay
       that closes the 1 ns input set-up also eats the hold margin.
     - Moderate
     - The inputs are held 0.5 ns after the edge, given in the datasheet's pin
       table and in flow/constraint.sdc.
     - flow bench (stock OpenROAD flow, slow and fast corners, 5% derate).
   * - 29
     - At ss a comparator with a few millivolts on its inputs had not resolved
       when SAEN fell half a clock after it rose, so its SR latch kept the previous
       read's value and the threshold followed the read before.
     - Serious
     - SAEN stays high for a whole clock (rtl/sequencer.sv). The comparators hold
       their sampled inputs, so the bitline may collapse at the falling edge as
       before.
     - thresholds bench at ss (extracted slice, RTL sequencer): the widest bracket
       went from 1.26% to 0.08%, and the model bench's offset sigma at ss from
       11.5 to 3.0 mV. logic_bench: 0 failures against the reference model with
       the new SAEN.
   * - 30
     - In the extracted slice the nets of the comparator's bitline side (BL,
       SBPASS, SB) had 5.05 fF to those of its VREF side (VREF, VRPASS, VR), most
       of it between two met2 spines side by side. Until SAEN the VREF side is
       joined to the VREF line of all 24 columns, so every column's bitline level
       reached VREF: at ss VREF at SAEN stood 0.70% above VDD/2 with every fuse at
       30 kohm and 0.24% below with every fuse at 75 ohm, against the plan's 0.5%.
     - Serious
     - layout/slice.py keeps the met2 spines of the two sides at least 3 um apart
       (note Bitline levels on VREF through the slice's wiring). The coupling fell
       to 2.98 fF.
     - make vref_data at ss (24 reads, every fuse at 30 kohm, then 75 ohm, then
       30 kohm; extracted slice, RTL sequencer): VREF at SAEN at most 0.38% from
       VDD/2, and 0.56% of VDD/2 between the two data sets, from 0.95%.
   * - 31
     - The sensing model took the comparators' offset from the bitline just before
       the strobe, but the settling from the bitline just before SAEN. The closing
       sample gates lift the bitline between the two, so the model counted a step
       that the comparator never sees, and its read threshold lay 7 to 8% above the
       transistors' at ff.
     - Moderate
     - The model bench takes the bitline, VREF and the column's nodes just before
       SAEN for every term (note Model's offset taken at the strobe).
     - model bench in the CI of a9295a3: model_agreement 0.34 to 1.26% at the five
       corners, from 8.3% at ff in the CI of df1859c.
   * - 32
     - The datasheet said no 1.8 V device sees more than VDD, though MATCH rises
       above it as COMP_EN rises, and gave the access time without the bench's
       RD set-up.
     - Minor
     - The datasheet narrows both statements.
     - No run; documents only.
