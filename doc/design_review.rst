=============
Design review
=============

This is the project's own table of what the reviews of the plan found, how the
plan answers each case, and which test or run will cover it. Use it to see
what each part must keep when you build it, and which rows are still open.

The first table follows Design review of the plan, where three reviewers read
the plan with the specification and ran small ngspice decks on schematic
devices at cell level. The second follows Second review of the plan, which
found its cases by reading alone, with nothing simulated.

Build steps follow the section Build order of Capsa architecture.

.. list-table:: Build steps
   :header-rows: 1

   * - Step
     - Contents
   * - 1
     - Bit cells with the MosArray and TapStrap primitives
   * - 2
     - Hand sizing and the leakage bench
   * - 3
     - Butterfly, N-curve and write-trip benches
   * - 4
     - GuardRing, DecapArray and MatchedPair
   * - 5
     - Precharge-equaliser and write driver
   * - 6
     - Sense amplifier in its guard ring, with the offset bench
   * - 7
     - Row decoder and dummy column
   * - 8
     - The tile with decap and tap straps
   * - 9
     - Access, pattern and slice benches
   * - 10
     - LEF, behavioural Verilog, Liberty and the datasheet

Steps 1 to 3 are built, with the final bit-cell sizes of the sizing study.
Findings 5 and 6 of the first review have their covering runs from step 2,
findings 4 and 10 theirs from step 3, and finding 9 its fault run from the
sizing study. Every other covering test or run below is still to be built.

Findings of the design review
=============================

Row N is Design review of the plan, finding N.

.. list-table:: Findings of Design review of the plan
   :header-rows: 1
   :widths: 4 26 7 25 25 8

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
   * - 1
     - A weak PUL makes zero the power-up state, so the dummy column wakes
       holding zero, its timing line never falls and no read completes. A
       bench that sets the dummy cells with .ic hides it.
     - high
     - Each dummy cell is wired to store the value whose read is faster, with
       the same devices and loading as a data cell.
     - Power-up pattern bench from a VDD ramp with no initial condition on any
       cell node, first read of words 0 and 15 at every corner. Not built yet.
     - 7, 9
   * - 2
     - With equal input pairs and a dummy line loaded like a data line, the
       reversed reference pair cancels the bit-line pair in one of the two
       reads. The net input is zero and mismatch picks the bit.
     - high
     - The reference pair is weighted against the bit-line pair so that each
       value leaves at least six offset sigmas at sense enable. The locked row
       read_mc holds the read over 40 mismatch samples on a one-column slice.
     - Slice bench for read_mc, the offset bench, and the differential at sense
       enable printed for both values. Not built yet.
     - 6, 7, 9
   * - 3
     - The timing line drove all sixteen sense-amplifier inputs. Their gate
       load slowed the dummy line so much that the access at ss_slow was
       estimated at 3.8 to 4.0 ns against the 2.5 ns row.
     - high
     - The timing line drives only the sense-enable inverter. The reference
       lines get their own dummy cells, sized for their load.
     - Access bench printing the delay of each stage at ss_slow. Not built
       yet.
     - 7, 9
   * - 4
     - The planning candidate misses read SNM with a one stored at ff and at
       the ff, 1.08 V, 85 C crossing, because its long PUL lowers the trip
       point of the Q-side inverter.
     - high
     - A candidate counts only if it meets every stability row at every corner
       and in the Monte Carlo. The ff corner and that crossing bound the
       length of PUL and the strength of PGR.
     - Butterfly bench at every corner and in the 40-sample rows, judged by
       signoff, and ``make crossings``. The sizing study counts a candidate
       only where every row holds at every corner, at the crossings and over
       the samples. On the final sizes read_snm1 is 152.2 mV at ff and
       120.5 mV at the ff, 1.08 V, 85 C crossing, both at least 120 mV
       (Stability benches, sections Results and Crossings, and Sizing study).
     - 2, 3
   * - 5
     - The zero-state leakage ratio has a floor near 0.6 at the locked bias
       against a limit of 0.5. PDR and PGL alone leak about 112 pA, against
       191 pA for the whole reference cell. The best sizing tried reached 0.64
       to 0.66, and only by failing read SNM.
     - high
     - No sizing that meets the row is known. The row keeps its locked bias
       and counts leakage as power over VDD from every source. Three recorded
       attempts decide whether it stays printed as out of reach with its best
       figure.
     - Leakage bench at tt_hot, judged by leak0_ratio in signoff: 0.753 on
       the final sizes, against a frozen reference of minimum devices, open in
       signoff/pending. The three attempts of the sizing study are recorded in
       signoff/out_of_reach/, and none reached below 0.753 within the
       stability rows (Sizing study, section Leakage row).
     - 2, and the sizing study
   * - 6
     - Holding both bit lines low in standby looks like a fix only through a
       signed sum of source currents. PGR then carries the full supply and the
       true ratio is worse than without it.
     - high
     - Both-low standby is dropped. Standby with BL low is reported only as a
       separate figure, measured on both cells at that bias.
     - The grounded-BLB case of the leakage bench's tests, which raises ratio0
       from 0.755 to 2.34 on the schematic cells of the final sizes while the
       ratio of signed source currents stays at 0.754. The BL-low figure is printed apart and
       its instances don't feed ratio0 (Leakage bench, sections Figures and
       BL low and a grounded bit line).
     - 2
   * - 7
     - The decap's figure had the wrong sense. The voltage across the supply
       resistors grew with decap, so leaving the decap out could never fail it.
     - medium
     - The figure is the collapse of VDD minus VSS at the sense amplifiers,
       held by the locked row supply_collapse.
     - The decap_removed fault against supply_collapse, and a short test of the
       figure on a lumped RC case. Not built yet.
     - 4, 8, 9
   * - 8
     - The full sign-off can't end within 60 minutes on two cores with 40 ns
       pattern transients at seven corners and the fault runs.
     - high
     - Pattern transients stay within 20 ns, structural faults fail LVS, and
       the Monte Carlo read runs on the slice. The trimmed-array fallback is
       dropped by Second review of the plan, case 5, which also finds that
       20 ns can't hold the pattern.
     - ``signoff run`` timed under taskset on two cores, recorded in doc/ as
       each step lands. Step 1 took 10.9 to 13.9 s, with no bench
       simulated, step 3 took 35.7 to 42.8 s with the leakage, butterfly
       and write-trip benches, and the final sizes with the two cell faults
       took 36.8 to 36.9 s (the runs in the Sign-off guide, section Run
       time).
     - every step, mainly 8 and 9
   * - 9
     - The weak_pulldown_narrow fault can raise read SNM with a one stored,
       because near its trip point an NMOS of 0.15 um is barely weaker than
       one of 0.2 um. The fault then can't fail its row.
     - high
     - Each sizing candidate is simulated with the change of the patch. The
       fault may be listed as uncaught only if no sound design can fail its
       row, and the design is never weakened to catch it.
     - The fault's entry in signoff, run on the chosen cell at every read_snm1
       corner: it narrows PDR from 0.18 to 0.15 um and raises read_snm1 at ff
       from 152.2 to 163.3 mV, so it stands in signoff/pending with that
       reason. The sizing study gives the result of the same change for every
       candidate (Sizing study, section Faults).
     - 2, 3, and the sizing study
   * - 10
     - The N-curve with the word line high matches the read butterfly, not the
       hold butterfly, so it can't check hold SNM.
     - medium
     - The N-curve is taken with the word line low and high, and each run is
       matched to its own butterfly.
     - The SNM proof in ``make test``, which matches the hold butterfly to
       the word-line-low N-curve and the read butterfly to the
       word-line-high N-curve at every corner. Its tests cover hold and read
       apart, and one swaps the word-line levels, which must fail (Stability
       benches, section SNM proof).
     - 3

Cases of the second review
==========================

Row N is Second review of the plan, case N. The second review gave no
severities, so that column says so. Every case lies in the tile, its periphery
or the tile benches, and none of them exists yet.

.. list-table:: Cases of Second review of the plan
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 1
     - The port table samples WE at the rising CLK edge, but the write driver
       uses WE and DIN live. Raising WE while the word line of a read is still
       high overwrites the row being read.
     - not graded
     - Latch WE and DIN at the rising CLK edge and drive the write driver from
       the latched values. State setup and hold times for both.
     - Pattern bench that changes WE and DIN just after the hold time.
     - 5, 8, 9
     - not built yet
   * - 2
     - A write raises a word line, which selects that row's dummy cell, so
       sense enable fires and DOUT takes the written data. The pattern bench
       counts only bits read wrong, so it passes, and it would also hide a
       read that never updates DOUT.
     - not graded
     - Block sense enable and DOUT capture during writes with the latched WE.
     - Pattern bench that counts an error whenever DOUT changes during a
       write.
     - 6, 7, 8, 9
     - not built yet
   * - 3
     - No bench uses addresses 1 to 14. A predecoder wired with ADDR[2] on
       both inputs passes every bench, and passes LVS because layout and
       netlist come from the same generator.
     - not graded
     - Add a gating bench on the extracted row decoder, and a check that each
       decoder output reaches its own row in the tile.
     - Gating bench stepping all 16 addresses, in which only the matching word
       line may rise, and the row check on the tile.
     - 7, 8
     - not built yet
   * - 4
     - The six-sigma sensing margin is never printed. 40 samples of one column
       can't show a failure rate of 0.6% per amplifier.
     - not graded
     - Print the net input-referred differential at sense enable for both
       values at every corner. Fail the bench when the smaller one is below
       six times the offset sigma measured by the offset bench.
     - Access bench with the differential at every corner, against the offset
       bench's sigma.
     - 6, 9
     - not built yet
   * - 5
     - A 20 ns pattern can't hold six reads of up to 2.5 ns each, six writes,
       twelve precharges and the supply ramp at ss_slow. The trimmed-array
       fallback would move the locked rows pattern and supply_collapse off
       sram16, which the lock forbids.
     - not graded
     - Keep both rows on sram16. Set the clock period per corner from that
       corner's own access time. Time an extracted trial tile before the
       periphery layout. Drop the trimmed-array fallback.
     - Pattern bench on sram16 with a clock period per corner, and the timed
       run of the extracted trial tile.
     - 8, 9
     - not built yet

These cases also stand in the reasons of the open items in signoff/pending for
the parts they concern.
