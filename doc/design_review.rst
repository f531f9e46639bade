=============
Design review
=============

This is the project's own table of what the reviews of the plan found, how the
plan answers each finding, and which test or run covers it. Use it to see
what each part must keep when you build it, and which rows are still open.

Row N is Design review of the plan, finding N. The six sections below follow
its six tables, and each severity is the one it gives.

.. list-table:: Where the findings come from
   :header-rows: 1
   :widths: 10 30 60

   * - Findings
     - Table of Design review of the plan
     - How the findings were made
   * - 1 to 10
     - The first table
     - Three reviewers read the plan with the specification and ran small
       ngspice decks on schematic devices at cell level.
   * - 11 to 17
     - Section Second review
     - A reading of the plan against the specification, with nothing
       simulated. Findings 16 and 17 are two gaps added to it later.
   * - 18 to 21
     - Section Review of the revision
     - One more reviewer read the revised plan and ran small ngspice decks at
       cell level, with assumed periphery sizes and no extraction.
   * - 22 and 23
     - Section Trial array timing
     - A planning probe placed the asymmetric core as a 16 by 17 array and
       timed it before any periphery existed.
   * - 24 to 28
     - Section Review of the read path and budgets
     - One more reviewer read the revised read path, cells table, benches and
       budget with the project's measured figures, after the periphery cells
       were signed off. Nothing was simulated on a tile, dummy column or
       control cell, since none existed.
   * - 29 to 31
     - Section Review of the floor-plan-first order and the changed read path
     - One more reviewer read the plan and the built cells' guides and ran
       small ngspice decks on the schematic views of the built cells. No
       tile, dummy column or control cell existed.

The reviews therefore rest on reading, on cell-level schematic runs and, for
findings 29 to 31, on runs of the built cells' schematic views. No review
simulated a tile, and only the planning probe of findings 22 and 23
simulated an extracted netlist.

Build steps follow Capsa architecture, section Build order.

.. list-table:: Build steps
   :header-rows: 1

   * - Step
     - Contents
   * - 1
     - Bit cells with the MosArray and TapStrap primitives
   * - 2
     - Hand sizing and the leakage bench
   * - 3
     - Butterfly, N-curve and write-trip benches with the SNM proof
   * - 4
     - GuardRing, DecapArray and MatchedPair
   * - 5
     - Precharge-equaliser and write driver with its DIN register, and the
       extracted trial array timed for the CI budget
   * - 6
     - Sense amplifier in its guard ring with its DOUT latch, the offset
       bench and the continuity check
   * - 7
     - Row decoder with its address registers and the decoder bench
   * - 8
     - The tile's floor plan with the built cells, its trial checked in DRC
       and LVS and timed, the one-column trial timed on RC, the largest step
       of every transient bench, and the core-second allotment of each bench
       and fault
   * - 9
     - The three attempts at the sense amplifier's offset and the
       upper-bound sigma, then the dummy column and the control cell drawn
       to their slots with their own benches
   * - 10
     - The tile completed with decap, the slice, the row-order check and the
       structural faults, then access, droop and power-up with the
       sense-margin check, the pattern, the setup and hold bench, and the
       slice Monte Carlo
   * - 11
     - LEF, behavioural Verilog, Liberty by corner and the datasheet
   * - 12
     - Selective inversion, the 32x32 tile, a tile variant on the reference
       cell and the retention-voltage bench (next release)

Steps 1 to 4 are built, with the final bit-cell sizes of the sizing study. Of
step 5, the array and its timing, the precharge-equaliser and the write driver
with its DIN register are built. They cover findings 22 and 23,
and parts of findings 11, 15, 17, 19 and 21. Step 6, the sense amplifier with
its benches and the continuity check on its ring, is built and covers parts
of findings 2 and 14. Step 7, the row decoder with its address registers and
the decoder bench, is built and covers part of finding 13. Steps 8 to 12 are
not built. The Status column says "built" only where the covering test or
run exists in the project, and "not built yet" for every part still to come.

Design review of the plan
=========================

.. list-table:: Findings 1 to 10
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
     - A weak PUL makes zero the power-up state, so the dummy column wakes
       holding zero, its timing line never falls and no read completes. A
       bench that sets the dummy cells with .ic hides it.
     - high
     - Each dummy cell is wired to store the value whose read is faster, with
       the same devices and loading as a data cell.
     - Power-up pattern bench from a VDD ramp with no initial condition on any
       cell node, first read of words 0 and 15 at every corner.
     - 9, 10
     - not built yet
   * - 2
     - With equal input pairs and a dummy line loaded like a data line, the
       reversed reference pair cancels the bit-line pair in one of the two
       reads. The net input is zero and mismatch picks the bit.
     - high
     - The reference pair is weighted against the bit-line pair so that each
       value leaves at least six offset sigmas at sense enable. The locked row
       read_mc holds the read over 40 mismatch samples on a one-column slice.
     - Slice bench for read_mc, the offset bench, and the differential at sense
       enable printed for both values.
     - 6, 9, 10
     - Partly built. The reference pair is 0.15 of the bit-line pair's
       width, so a zero read keeps 0.85 of BL's fall as net input. The read
       bench prints both nets at every corner and holds each to 60 mV, and
       the offset bench runs (Sense amplifier). The slice and read_mc are not
       built yet.
   * - 3
     - The timing line drove all sixteen sense-amplifier inputs. Their gate
       load slowed the dummy line so much that the access at ss_slow was
       estimated at 3.8 to 4.0 ns against the 2.5 ns row.
     - high
     - The timing line drives only the sense-enable inverter. The reference
       lines get their own dummy cells, sized for their load.
     - Access bench printing the delay of each stage at ss_slow.
     - 9, 10
     - not built yet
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
     - built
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
     - built, row open
   * - 6
     - Holding both bit lines low in standby looks like a fix only through a
       signed sum of source currents. PGR then carries the full supply and the
       true ratio is worse than without it.
     - high
     - Both-low standby is dropped. Standby with BL low is reported only as a
       separate figure, measured on both cells at that bias.
     - The grounded-BLB case of the leakage bench's tests, which raises ratio0
       from 0.755 to 2.34 on the schematic cells of the final sizes while the
       ratio of signed source currents stays at 0.754. The BL-low figure is
       printed apart and its instances don't feed ratio0 (Leakage bench,
       sections Figures and BL low and a grounded bit line).
     - 2
     - built
   * - 7
     - The decap's figure had the wrong sense. The voltage across the supply
       resistors grew with decap, so leaving the decap out could never fail it.
     - medium
     - The figure is the collapse of VDD minus VSS at the sense amplifiers,
       held by the locked row supply_collapse.
     - The decap_removed fault against supply_collapse, and a short test of the
       figure on a lumped RC case.
     - 4, 10
     - not built yet
   * - 8
     - The full sign-off can't end within 60 minutes on two cores with 40 ns
       pattern transients at seven corners and the fault runs.
     - high
     - Pattern transients stay within 20 ns, structural faults fail LVS, and
       the Monte Carlo read runs on the slice. Design review of the plan,
       finding 15, drops the trimmed-array fallback and finds that 20 ns
       can't hold the pattern.
     - ``signoff run`` timed under taskset on two cores, recorded in doc/ as
       each step lands. Step 1 took 10.9 to 13.9 s, with no bench
       simulated, step 3 took 35.7 to 42.8 s with the leakage, butterfly
       and write-trip benches, and the final sizes with the two cell faults
       took 36.8 to 36.9 s (the runs in the Sign-off guide, section Run
       time).
     - every step, mainly 8 to 10
     - built for steps 1 to 3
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
     - built, fault open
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
     - built

Second review
=============

Every finding of this section lies in the tile, its periphery or the tile
benches. The fixes follow Capsa architecture as it stands now, sections The
tile, Benches, Own checks beyond signoff and Corners and budgets.

.. list-table:: Findings 11 to 17
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 11
     - WE and DIN were used live. A read of row 5, then WE raised while the
       word line is still high, lets the write driver overwrite row 5 with
       DIN. A bench that holds WE and DIN through CLK high passes.
     - high
     - ADDR, WE and DIN are captured at the rising CLK edge in
       edge-triggered registers that hold them for the whole cycle. The decoder,
       the write driver and the sense-enable logic read only the registered
       values. A bench measures the setup and hold times, and the datasheet
       and the Liberty state them.
     - Pattern bench in which ADDR, WE and DIN change right after their hold
       time, and the setup and hold bench. For DIN alone, the write bench,
       which changes DIN 0.1 ns after each rising CLK edge and needs both
       writes to land (Write driver).
     - 5, 7, 9, 10, 11
     - Partly built. The write driver reads DIN only through its
       edge-triggered register, and the write bench passes at every corner.
       The row decoder captures ADDR in its own registers, and the decoder
       bench changes ADDR 0.1 ns after every rising edge at every corner.
       The WE register, the pattern bench and the setup and hold bench are
       not built yet.
   * - 12
     - A write fired the sense amplifiers. The written row's dummy cell pulls
       the timing line down, sense enable rises, and DOUT takes the written
       word. A pattern that only counts bits read wrong passes, and also hides
       a read that never updates DOUT.
     - high
     - Sense enable and the DOUT capture are enabled only while CLK is high
       and the registered WE is low.
     - Pattern bench that counts any DOUT change from the rising edge of a
       write cycle to the next rising edge as an error, and reads a word
       other than the one last written.
     - 6, 9, 10
     - not built yet
   * - 13
     - No bench used addresses 1 to 14. A predecoder wired to ADDR[2] twice
       still passes words 0 and 15, and LVS passes because layout and
       schematic come from the same generator.
     - high
     - The decoder bench steps all 16 addresses through the registered
       decoder. Only the addressed word line may rise above VDD/2, and every
       other stays below VSS plus 10% of VDD. The row-order check traces each
       decoder output to the access gates of its own row on the extracted
       tile netlist.
     - Decoder bench with wrong_rows at 0, and the row-order check on the
       tile.
     - 7, 10
     - Partly built. The decoder bench steps all 16 addresses through the
       extracted row_decoder at every corner and gives wrong_rows 0 (signoff
       run of make test). The faults wordlines_swapped and
       predecoder_miswired each fail it. The row-order check comes with the
       tile.
   * - 14
     - The six-sigma sensing margin was never measured. The review's estimate
       with a 10 mV offset sigma and 25 mV left for the weaker value is that
       40 samples all pass 78% of the time while 9% of 16-column tiles hold a
       failing column.
     - high
     - The access bench prints the net input differential of the amplifier at
       sense enable for both values at every corner. The own sense-margin
       check holds the smaller one to six times the offset sigma of the
       offset bench.
     - Sense-margin check on the access and offset figures, with its short
       tests. The offset bench and the read bench's net inputs, which are
       built.
     - 6, 9, 10
     - Partly built. The offset bench gives a sigma of 8.33 mV at tt and
       11.28 mV at ff, 1.08 V and 85 C on the extracted two-stage sense_amp
       over 40 samples (signoff run of make test of commit c29cf1a).
       The read bench's nets at sense enable, 174.3 mV for a zero and
       191.4 mV for a one, are 12.0 and 13.2 times the upper bound of the
       larger sigma, 14.48 mV (Sense amplifier, section Upper bound of the
       offset). The access bench and the sense-margin check are not built
       yet.
   * - 15
     - A 20 ns pattern can't hold six reads of up to 2.5 ns with six writes
       and a supply ramp at ss_slow, and the trimmed-array fallback moved
       locked rows off sram16.
     - high
     - The pattern row stays on sram16 at all seven corners. Each corner's
       clock period comes from that corner's access time plus a stated
       margin, and the pattern is six writes and six reads on words 0 and 15
       after the supply ramp. The trimmed-array fallback is dropped. The
       extracted trial array is rebuilt with the tile's own array generator
       and timed before the periphery layout.
     - The timing table of the trial array (Budget guide, section Measured
       rates), which is built. The pattern bench on sram16 with each
       corner's own clock period is not built yet.
     - 5, 10
     - timing built, pattern not built yet
   * - 16
     - Nothing ended the word line of a write once sense enable was blocked
       during writes.
     - medium
     - The word line of a write stays high until CLK falls, so the CLK high
       time bounds the write. The datasheet states that time.
     - Pattern bench at ss_slow with the corner's own clock period.
     - 9, 10, 11
     - not built yet
   * - 17
     - Nothing said what happens when the sign-off run passes 45 minutes
       without the trimmed array.
     - medium
     - If the estimate or a timed run passes 45 minutes, the design is not
       trimmed and no locked row moves. The cost is cut in the benches, by
       fewer simulated ns per corner, a shorter settled supply ramp or solver
       options checked against a reference run to 1%, and in the number of
       Liberty corners. No row is left pending to save time, because signoff
       still runs a pending row.
     - The allotment of a full sign-off run (Budget guide, section Allotment
       of the finished run), the two-core time of each landing (Sign-off
       guide, section Run time), and the step study, which checks each
       bench's time step against its earlier deck to 1% (Budget guide,
       section Time steps of the benches).
     - 5, and every later step
     - allotment and step study built

Review of the revision
======================

.. list-table:: Findings 18 to 21
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 18
     - Latches transparent while CLK is low let a write's WE fall at the
       falling edge while the timing line is still low from the written row's
       dummy cell. Sense enable then fires after the write and DOUT takes the
       written word.
     - high
     - ADDR, WE and DIN go into edge-triggered registers that hold for the
       whole cycle. Sense enable and the DOUT capture are allowed only while
       CLK is high in a read cycle.
     - Pattern bench that counts any DOUT change from a write's rising edge
       to the next as an error, with a read straight after a write.
     - 5, 6, 7, 9, 10
     - not built yet
   * - 19
     - The write driver was enabled by WE alone, so it pulled against
       precharge while CLK was low, about 148 uA per column at tt with assumed
       0.5 um pull-ups and a 1 um driver, or 2.4 mA per tile with WE left
       high. New DIN could also reach a bit line while
       the previous word line was still falling, which overwrote a stored one
       after 80 to 100 ps of overlap in a cell run.
     - high
     - The write driver is enabled only while the registered WE and CLK are
       both high. The registered DIN changes only at the next rising edge.
       Standby holds CLK low.
     - Pattern bench that writes word 0, writes other data to word 15 and
       then reads word 0, and a standby supply-current case with WE high.
     - 5, 9, 10
     - Partly built. The write driver pulls only while its WEN input is high
       and takes DIN from its register. The control cell that raises WEN
       only while the registered WE and CLK are high, the pattern bench and
       the standby case are not built yet.
   * - 20
     - The decap fault doubled the pattern cost. A fault that fails
       supply_collapse re-extracts the tile and reruns the row's bench at
       every corner, and that bench was the seven-corner pattern. A pending
       row would not have saved time, because signoff still runs it.
     - high
     - The figure collapse_mv comes from the short droop bench, one read of
       each value on the corner words. The locked row supply_collapse names
       droop.collapse_mv, with its 165 mV limit unchanged. The pending
       fallback is dropped.
     - Droop bench with the decap_removed fault, and the two-core time of the
       landing of steps 8 to 10.
     - 4, 10
     - not built yet
   * - 21
     - The Liberty proof was outside CI and uncounted. The models
       configuration re-simulates every DOUT arc bit by bit and the setup and
       hold of 21 inputs at each Liberty corner.
     - high
     - ``make test`` runs the models configuration too, and its cost is
       counted in the budget estimate. The Liberty covers the three datasheet
       corners unless the timed run leaves room for more.
     - The timing table of the trial array (Budget guide, section Measured
       rates), which is built. The two-core time of the models configuration
       is not built yet.
     - 5, 11
     - timing built, models time not built yet

Trial array timing
==================

.. list-table:: Findings 22 and 23
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 22
     - In the planning probe the RC-extracted array ran at 99 s per simulated
       ns on one thread with KLU, against 7.5 s with C only and 4.9 s from
       the schematic, while bit-line delays differed by at most 1.2% between
       C and RC. Seven corners of an RC tile can't fit 60 minutes on two
       cores. 6,894 resistors of 10 kohm to 3.6e11 ohm on VSS point at an
       extraction artifact.
     - high
     - sram16 is listed with C-only parasitics. sram16_slice is listed with RC
       and carries an own access row, and the difference between its RC
       access and the tile's C access is written in the user guide. The
       artifact resistors are traced and removed before the tile lands.
       Every array deck sets KLU.
     - The cell array16 signed off in DRC, LVS and extraction by ``signoff
       run signoff/sram.toml``. The read bench ``arrayread``
       (benches/array_read.sp) that signoff runs on array16. The timing table
       and the allotment of a full sign-off run (Budget guide, sections
       Measured rates and Allotment of the finished run). The trace of the RC
       artifact resistors to the reduction of the meshed VSS network, which
       no layout change removes and which does not set the RC cost (Budget
       guide, section RC artifacts). The slice's access row is not built
       yet.
     - 5, 8, 10
     - built, slice row not built yet
   * - 23
     - The core didn't tile clean. The tap strap's pSD stopped short of each
       side, failing pSD.b at every column junction. Its VSS edge pad ended
       below the strap's top, failing M2.b against the next core's pad and
       M2.e when the pads were bridged. Each column's VDD line was its own
       net.
     - high
     - The array generator of the tile owns abutment. The core and strap are
       mended so that a 16 by 17 array with straps passes DRC, with VDD
       joined by a bus.
     - The array generator capsa/cells/array.py with its tests in
       tests/test_array.py, which cover a 2 by 2 and a 16 by 17 array, the
       port order, the alignment of mirrored pads and bad counts. The cell
       array16 signed off in DRC, LVS and extraction by ``signoff run
       signoff/sram.toml``.
     - 5
     - built

Review of the read path and budgets
===================================

.. list-table:: Findings 24 to 28
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 24
     - The write enable was CLK and the slave output of the WE register, so
       for one clock-to-Q after CLK rises the previous cycle's WE and DIN
       still drive the column. A read after a write starts with the driver
       pulling a bit line, a dip of 100 mV or more against the 110 mV
       differential then needed, and a write after a write puts the old DIN
       into the new row. The write bench drives the enable from a source
       0.1 ns after CLK, so it can't show this.
     - high
     - The control cell takes the write enable and the sense-enable gate from
       the WE register's master output, which holds the captured value for
       the whole CLK high phase. A replica of the DIN register's clock-to-Q
       on the master-output path delays the write enable, and CLK enters the
       last gate of each enable directly. The falling-edge race is measured
       like the decoder's.
     - The control bench, which writes 0 and reads 1, writes 1 and reads 0,
       and writes twice with opposite data on one column. It prints the
       errors, sense enable in a write, the bit-line dip before sense enable
       and the race margin at every corner. The pattern bench.
     - 9, 10
     - Not built yet. The flip-flop's master output, which the row decoder
       already reads, is built.
   * - 25
     - The budget could not close. The estimate was 10,200 core seconds plus
       28,600 for each of three Liberty corners, about 96,000 against 7,200,
       or 5,400 at the 45-minute mark. The Liberty lever moved only the
       setup and hold cost, while 16 DOUT bits by two edges by each corner
       remained.
     - high
     - Before the benches of step 9 are written, each bench and fault gets a
       core-second allotment from the timed rates of the extracted tile and
       the RC slice, with the Liberty arcs and the setup and hold bench, and
       the allotments total at most 5,400. The Liberty takes one write and
       one read vector per DOUT arc. The setup and hold bench runs on the
       register cell with clock and data loads from the extracted tile.
     - The allotment table of the Budget guide, the tile and slice rates
       timed at step 8, and the two-core time of each landing.
     - 8, 10, 11
     - Partly built. The tile and slice rates are timed and the allotment
       table is in the Budget guide, section Allotment of the finished run.
       The slice's Monte Carlo on RC and the Liberty pass the budget there.
   * - 26
     - The timing line did not track the slower read. Timing cells storing
       the faster value discharge through the minimum-length PGL, while the
       one is read through PGR of 0.15 / 0.35 um, whose threshold moves
       differently with the corner. The ratio of the two currents shifts by
       about 11% over the corners, which turns 110 mV at sense enable into
       about 102 mV.
     - medium
     - The timing cells read through PGR and PDR, the devices of the slower
       read. The timing bench prints the ratio of the two read currents, and
       the sense-margin check runs at every corner and at the crossings.
     - Timing bench with the current ratio at each corner, and the
       sense-margin check at the corners and crossings.
     - 9, 10
     - Partly built. The wired dummy cores and their array are signed off,
       and the trial tile ends its array in the reference and timing
       columns. There a timing line through PGR and PDR held the one's fall
       at a 70% threshold to 195.9 mV to 198.0 mV over the corners at
       1.2 V, against 145.3 mV to 153.9 mV through PGL, and the ratio of
       the two moved by 13% over the corners (Dummy column, section Study
       on the trial tile). The dummy column's cell, its bench and the
       sense-margin check are not built yet.
   * - 27
     - Six sigmas taken from a 40-sample sigma are not six sigmas. The upper
       97.5% bound of an 18.4 mV sample sigma is about 23.6 mV, so 110 mV is
       only 4.7 sigmas of that bound.
     - medium
     - The sense-margin check uses the upper 97.5% chi-square bound of the
       sampled sigma, about 142 mV of differential at 18.4 mV. The offset
       bench runs a second 40-sample run and the check takes the larger
       sigma. Finding 29 moves that run to the condition of the largest
       offset, ff at 1.08 V and 85 C. A run of about
       1,000 samples is recorded in doc/.
     - The offset bench at tt and at ff, 1.08 V and 85 C, the record of the
       long run, and the sense-margin check.
     - 9, 10
     - Partly built. The offset bench runs at tt and at ff, 1.08 V and
       85 C on the extracted sense_amp, and ``scripts/offset_bound.py``
       writes the bound of the larger sigma after each signoff run (Sense
       amplifier guide, sections Offset under droop and Upper bound of the
       offset). On the two-stage cell the larger sigma is 11.28 mV, its
       bound 14.48 mV and six times it 86.9 mV. The read bench gives 174.3 mV
       at sense enable, and sense_net0 and sense_net1 hold it to 173 mV, six
       times the single latch's bound. The 1,000-sample run at tt is in
       section A longer run. The tile's sense-margin check is not built yet.
   * - 28
     - The pattern's clock period came from the access time alone. At fs the
       PMOS precharge is slowest, so a short CLK low leaves the timing line
       partly precharged and sense enable fires early. At sf the write of a
       one can outlast a CLK high set from the read.
     - medium
     - At each corner CLK high is the larger of decoder plus access and
       decoder plus the write of either value. CLK low is the measured
       precharge of BL, the reference lines and the timing line after a full
       discharge. Each has a stated margin and both are in the datasheet.
       The access bench reads after a recovery of the least CLK low from a
       full discharge.
     - Pattern bench at every corner with those periods, and the access
       bench after a write of the opposite value.
     - 10, 11
     - not built yet

Review of the floor-plan-first order and the changed read path
==============================================================

.. list-table:: Findings 29 to 31
   :header-rows: 1
   :widths: 4 22 6 24 22 7 7

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
     - Build step
     - Status
   * - 29
     - The sense-margin sigma came from the conditions with the least offset.
       Over six seeds the offset was 0.99 of tt at ss_slow with droop, the
       run that the plan had added, but 1.11 at tt with droop and 1.26 at ff
       with droop. A tile giving 150 mV at ff then passes a 141.6 mV bound
       while it holds only about 5.0 bounded sigmas there.
     - medium
     - The second 40-sample offset run is at the condition of the largest
       offset, and the check takes the larger sigma of tt and of that run at
       every corner and crossing.
     - The offset bench at tt and at ff, 1.08 V and 85 C, and the
       sense-margin check.
     - 9, 10
     - Partly built. A six-sample study of the drawn two-stage cell at
       every corner and crossing, with and without droop, found ff at 1.08 V
       and 85 C the largest, 1.20 times tt without droop and 1.17 with it,
       and over 40 samples that crossing gave 11.28 mV without droop and
       11.00 mV with it (Sense amplifier guide, section Offset under droop).
       The second offset row, offset_sigma_ff_hot, runs at that crossing
       without droop. The tile's check is not built yet.
   * - 30
     - CLK low was measured with the word line off before precharge starts,
       as the precharge bench does. In the tile the word line stays up
       0.24 ns at ff to 0.45 ns at ss_slow into CLK low, and the row's cells
       pull against the precharge. In the tile's order BL recovered 21 to 29%
       later after a write, and a line pulled by four cells storing a one 58
       to 96% later. A CLK low set from the bench figure leaves the timing
       line low at the next rising edge and fires sense enable early.
     - medium
     - CLK low is measured in the tile's own order. Precharge starts from the
       falling CLK while the word line falls through the decoder and the
       control cell's WLEN, for BL after a write and for the reference and
       timing lines after a full discharge by their own cells.
     - Control bench, and the pattern bench at every corner with the
       measured CLK low.
     - 9, 10
     - Not built yet. The precharge bench measures with the word line
       already off, so its figure does not set CLK low.
   * - 31
     - The allotment could not close as planned. The built run, about 1,950
       core seconds, a second 40-sample offset run, about 975, the pattern
       at seven corners, about 885 at 3.0 s per ns, and droop, decap_removed
       and access, about 540, already took about 4,300 of 5,400 before the
       Liberty, the slice Monte Carlo and the cells still to come. The
       Liberty's trials run on decks whose step signoff sets itself, and the
       trial tile was to be timed at the array read bench's 5 ps step, 10.2 s
       per ns against 3.0 s at 20 ps.
     - high
     - The offset bench is cut first, with a named 5 ps step, fewer
       bisection steps and no repeated reset read, each checked on the sigma
       to 1%. The trial tile is timed at its benches' own step, and the
       allotment counts the Liberty per trial as signoff makes them.
     - The allotment table of the Budget guide, and the two-core time of each
       landing.
     - 8
     - not built yet

The reviewer of findings 29 to 31 also noted, without a failing case, that
the falling-edge race of the write and sense enables holds only if CLK
enters their last gate directly. A replica delay in the CLK path of the
write enable would leave about zero margin when a read is followed by a
write, so the replica sits on the master-output path.
