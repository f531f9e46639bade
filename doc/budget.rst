======
Budget
======

This guide splits the 2.5 ns read access of the specification into shares
for each stage of the read and the clock cycle into its phases. It gives the
measured cost of simulating the array, says which rows run on C-only and
which on RC parasitics, and estimates what a full ``signoff run`` will cost
once the tile lands, against 60 minutes on two cores.

Access budget
=============

The row read_access holds the time from the word line at 50% to DOUT at 50%
to 2.5 ns at ss_slow (ss, 1.08 V, 85 C). The decoder lies before the word
line and is not in it. You hold each stage of the read to its share, so that
a slow stage shows up in its own bench before the tile is built.

.. list-table:: Shares of the read access at ss_slow, from the word line at 50%
   :header-rows: 1

   * - Stage
     - Share
     - Ends at
     - Held by
   * - The data bit line falls 100 mV
     - 0.3 ns
     - 0.3 ns
     - array_bitline_delay0 and array_bitline_delay1 on array16, at every
       corner
   * - The timing line reaches the sense-enable threshold
     - 0.5 ns
     - 0.8 ns
     - The access bench, not built yet
   * - Sense enable is buffered to 50%
     - 0.3 ns
     - 1.1 ns
     - The access bench, not built yet
   * - The sense amplifier resolves
     - 0.4 ns
     - 1.5 ns
     - sense_delay0 and sense_delay1 on sense_amp hold this share and the
       next together, 0.8 ns from SE at 50%, at every corner. The access
       bench, not built yet, times them in the tile.
   * - DOUT is captured and driven to 50%
     - 0.4 ns
     - 1.9 ns
     - sense_delay0 and sense_delay1, with the share above
   * - Margin
     - 0.6 ns
     - 2.5 ns
     - read_access

The data bit line must have fallen 100 mV before the timing line fires the
sense amplifier, so its share ends first. On the bare array it took 104.4 ps
at ss_slow for a one and 81.8 ps for a zero (Bit-cell array, section Read
bench). The share leaves room for the tile's own load on each bit line, the
precharge-equaliser, the write driver and the sense amplifier's inputs, which
may nearly triple the bit line's capacitance before the share is used up.

The sense margin asks more of the timing line than 100 mV. The smaller net
input at sense enable must reach six times the upper bound of the larger
offset sigma, 172.3 mV, which the lines give 400 ps after they start to fall
at the tile's ss_slow rates (Sense amplifier, section Upper bound of the
offset). That lies inside the timing line's share, which ends at 0.8 ns.

Cycle budget
============

One CLK cycle holds an access while CLK is high and the precharge while CLK is
low. The target period at ss_slow is 5.0 ns, 200 MHz, with CLK high for
3.5 ns and low for 1.5 ns. Every share below is judged at every corner, so
the faster corners keep the same budget with more to spare.

.. list-table:: Shares of the cycle at ss_slow
   :header-rows: 1

   * - Phase
     - Share
     - Held by
   * - CLK high, the registers capture and the word line rises to 50%
     - 0.6 ns
     - decoder_delay on row_decoder, at every corner. The slowest is
       0.372 ns at ss_slow (signoff run of ``make test``), with WLEN on CLK.
   * - CLK high, a read from the word line at 50% to DOUT at 50%
     - 2.5 ns
     - read_access, with the shares of the access budget above
   * - CLK high, a write from the word line at 50% until the pulled node
       passes half the supply
     - 1.0 ns
     - write_time0 and write_time1 on the write bench
   * - CLK high, margin after a read
     - 0.4 ns
     -
   * - CLK low, the precharge-equaliser restores both bit lines after a
       full-swing write, to within 5% of VDD and 10 mV of each other
     - 1.0 ns
     - precharge_time on the precharge bench
   * - CLK low, margin
     - 0.5 ns
     -

A read uses the whole CLK high phase. A write needs the decode and its own
1.0 ns, which leaves 1.9 ns before CLK falls, and the word line of a write
stays high until CLK falls (Design review of the plan, finding 16). The
precharge follows the hardest case, a bit line pulled to VSS by a write,
since a read moves a bit line by a few hundred millivolts only.

Measured rates
==============

``make timing`` (``scripts/array_timing.py``) runs the read bench of array16
at tt through ``signoff sim`` on the schematic, on the C-only extraction and
on the RC extraction, and then runs each prepared deck again in ngspice on
one thread (``set num_threads=1``; ngspice loads devices on several OpenMP
threads otherwise). It reads ngspice's own time of the transient analysis.
The bench simulated 1.5 ns in 341 time points with ``.option klu``, at its
earlier step of 5 ps, before it moved to 10 ps (section Time steps of the
benches). The figures come from the run of commit e922546, twice in a row.

.. list-table:: Cost of the array read bench on one thread (commit e922546)
   :header-rows: 1

   * - Netlist of array16
     - Nodes
     - Elements
     - Transient, s
     - Seconds per simulated ns
     - Wall time of the run, s
   * - Schematic
     - 596
     - 1,632 MOS
     - 10.89, 8.35
     - 7.26, 5.57
     - 15.8, 12.6
   * - Magic, C only
     - 596
     - 1,632 MOS, 6,103 C
     - 10.09, 10.03
     - 6.73, 6.69
     - 14.3, 14.3
   * - Magic, RC
     - 4,929
     - 1,632 MOS, 17,370 R, 21,400 C
     - 164.63, 187.78
     - 109.75, 125.19
     - 171.7, 196.7

On C only, most of the transient is the evaluation of the devices, and the
run has about 4 s of fixed cost besides, most of it reading the netlist and
finding the operating point. RC costs 16 to 19 times as much per simulated
ns. The delays differ by about 1% between the two: 48.2 ps against 48.7 ps
for a zero and 60.8 ps against 61.4 ps for a one at tt (``signoff sim`` of
the same run). A planning probe found the same ratio, 7.5 s against 99 s per
ns (Design review of the plan, finding 22).

The trial tile
--------------

``make timing`` also reads the trial tile ``sram16_trial`` (Tile plan,
section Floor plan) at tt with ``scripts/tile_timing.py``. The bench
``benches/tile_read.sp`` raises word lines 0 and 15 in turn through the
decoder from precharged bit lines, with bench sources in place of the
control cell and the dummy column, and reads every column's DOUT. It runs on
the C-only extraction, prepared by ``signoff sim`` and run again in ngspice on
one thread at the bench's step of 10 ps and at 5 ps. The figures come from
the run of commit 997cda9.

.. list-table:: Cost of the tile read bench on one thread (commit 997cda9)
   :header-rows: 1

   * - Step
     - Nodes
     - Elements
     - Transient, s
     - Time points
     - Seconds per simulated ns
     - Wall time of the run, s
   * - 10 ps
     - 1,171
     - 3,046 MOS, 11,493 C
     - 29.27
     - 563
     - 5.94
     - 56.8
   * - 5 ps
     - 1,171
     - 3,046 MOS, 11,493 C
     - 57.96
     - 1,060
     - 11.76
     - 86.4

The bench simulates 4.93 ns. Every figure moved by at most 0.100% between the
two steps, so the tile's benches can run at 10 ps. About 28 s of each run
lies outside the transient, mostly the operating point, which ngspice finds
by gmin stepping. The tile's bit lines fall 100 mV in 87 ps to 93 ps for a
zero and 112 ps to 119 ps for a one, about twice the bare array's delays,
since the periphery loads each line. DOUT turns 294 ps to 320 ps after SE
for a zero, and 545 ps to 672 ps for a one, slower than the sense bench's
468 ps at tt with 5 fF. In the tile each DOUT carries its wire besides the
bench's 5 fF. The even columns' DOUT runs from the upper amplifier past the
lower one on Metal4 and carries 15.2 fF of extracted wire, against 5.8 fF
for the odd columns, and the even columns read a one in 666 ps to 672 ps
against 545 ps. The rise of the amplifier's DOUT latch therefore slows with
its load. The tile read ran at tt only. Scaled by the tile's ratio at tt,
672 ps over 468 ps, the sense bench's 0.740 ns at ss_slow becomes about
1.06 ns, past the 0.8 ns from SE at 50% that the resolve and DOUT shares
give it, and into the access budget's margin. A buffer on DOUT at the
amplifier, or a lighter route, would keep the shares.

The table above and these figures are of the single-latch amplifier. The
bench ran again with ``scripts/tile_timing.py --trial tile`` on the tree
of commit c29cf1a, which drew the two-stage latch, whose tile extraction holds 3,206 devices
and 12,315 capacitors on 1,235 nodes. Every column read right, and every
figure held to 0.096% between 10 ps and 5 ps. DOUT turned 390 ps to 448 ps
after SE for a zero and 640 ps to 808 ps for a one, the even columns again
the slowest, against 503 ps for a one in the sense bench at tt. Scaled the
same way, the sense bench's 0.772 ns at ss_slow becomes about 1.24 ns, so
the DOUT buffer is needed more than before. That run shared the machine
with a signoff run and a step study, and its 9.08 s per simulated ns at
10 ps is not a rate on a quiet core, so the allotment keeps the rate of
commit 997cda9.

The slice trial
---------------

``scripts/tile_timing.py --trial slice``, which ``make timing`` runs after the
tile, reads the slice trial ``sram16_slice_trial`` on its RC extraction with
``benches/slice_read.sp``, the same read as the tile's on the slice's column
pair. The cells of columns 2 to 15 start from the operating point, since the
RC netlist gives their nodes no names that an .ic could set. The figures
come from the run on commit 3833898 with the changes to the deck generator
and the timing script that commit ffa0812 then committed.

.. list-table:: Cost of the slice read bench on one thread
   :header-rows: 1

   * - Step
     - Nodes
     - Elements
     - Transient, s
     - Time points
     - Seconds per simulated ns
     - Wall time of the run, s
   * - 10 ps
     - 6,179
     - 2,052 MOS, 23,314 R, 27,346 C
     - 297.46
     - 563
     - 60.34
     - 375.8
   * - 5 ps
     - 6,179
     - 2,052 MOS, 23,314 R, 27,346 C
     - 557.75
     - 1,060
     - 113.13
     - 637.3

Every figure moved by at most 0.055% between the two steps. On RC the slice
costs ten times the whole tile's rate on C only, and 78.3 s of each run lies
outside the transient. Its bit lines and DOUT come within 2% of the tile's
at tt, 91.6 ps against 93.2 ps for a zero, 120.6 ps against 118.8 ps for a
one, and 677 ps against 672 ps for the slowest DOUT of a one.

RC artifacts
============

The RC netlist of array16 holds 11,683 resistors on VSS, 5,853 of them of
10 kohm or more, up to 1.95e10 ohm (``make timing``, commit e922546). Before
the core and strap were mended, the planning probe's array had 19,088
resistors, 4,946 nodes and 6,894 large ones on VSS. The mended array has
17,370 resistors and 4,929 nodes.

The large resistors are not in the network that Magic extracts. In Magic's
own output for the same layout, ``cells/array16/rc/flat.spice`` in the run
folder ``build/signoff/timing_rc.sim.arrayread`` of that run, the VSS node
(label51x, the substrate node of ``flat.ext``) has 3,793 resistors and none
of 10 kohm or more. Its 97 largest, 1 to 6.1 kohm, are the 3 kohm per square
substrate between the NMOS bulk terminals and the ties. The netlist that
signoff simulates keeps only some nodes of that network, and the large
resistors are the couplings that appear between kept nodes far apart in a
meshed supply when the others are taken out. A one-off study outside the
project, whose scripts are not part of it, repeated that reduction on
Magic's network and found the same resistors, and found that neither the
substrate sheet nor the bulk terminals account for more than 3% of the large
ones. Each strap's tie contacts are joined to those of every other strap in
the same substrate column through the contact resistance, and that star
accounts for 38%. The rest join pull-down source contacts through the Metal3
rails and Metal4 straps, as any meshed supply does.

No layout change removes them, and none would make the RC array cheaper.

* The same study drew variants that pass DRC and LVS: ties with one contact
  (3,691 large resistors), a strap every 6 rows (2,367) and every 8 rows
  (1,860). None reached zero, and even a 4 by 4 array has 121.
* It timed a deck of its own on the RC netlist with every large VSS
  resistor deleted. The run was no faster and its result moved by 0.2%.
  Factoring the matrix takes about 90% of the RC transient, and that follows
  from the 4,929 nodes of the RC mesh, not from the size of its resistors.
* The array with a strap every 8 rows simulated about 17% slower than with a
  strap every 2 rows in that deck.

The array therefore keeps a strap per row pair, and the cost of RC is set by
the mesh itself.

Netlists of each row
====================

Every cell but the arrays and the row decoder is extracted with RC
parasitics. array16, row_decoder and the tile sram16 are extracted with C
only, which costs a sixteenth of RC per
simulated ns and moves the bit-line delay by about 1%. sram16_slice keeps RC,
and its access is an own row held to the same 2.5 ns, so the difference
between RC and C on the read path is measured on every run (Capsa
architecture, section Corners and budgets).

.. list-table:: Netlist on which each row is judged
   :header-rows: 1

   * - Rows
     - Cell
     - Parasitics
     - State
   * - hold_snm0, hold_snm1, read_snm0, read_snm1, write_trip_bl,
       write_trip_blb and their 40-sample rows, leak0_ratio, leak1_ratio
     - bitcell_asym, bitcell_sym
     - RC
     - built
   * - array_bitline_delay0, array_bitline_delay1
     - array16
     - C
     - built
   * - The precharge and write rows
     - a column of 16 cells with the precharge-equaliser and write driver
     - RC
     - built
   * - offset_sigma and the rows of the sense bench
     - sense_amp
     - RC
     - built
   * - decoder_wrong_rows and decoder_delay
     - row_decoder
     - C
     - built
   * - read_access, pattern, supply_collapse, and the decap_removed fault
     - sram16
     - C
     - not built yet
   * - read_mc and the slice's own access row
     - sram16_slice
     - RC
     - not built yet

Allotment of the finished run
=============================

Each check, bench, Monte Carlo and fault of the finished ``signoff run``
gets an allotment in core seconds. Two cores for 60 minutes give 7,200 core
seconds, and the plan's warning mark of 45 minutes gives 5,400, which the
allotments must not pass (Capsa architecture, section Corners and budgets).
A bench is written to its allotment, and its timed run is recorded beside
it.

What is built is measured. ``.ci/run`` of commit 996bdc3, pinned to two
cores, took 628 s of wall time, so it holds 1,256 core seconds of the budget
(Sign-off, section Time of make test on two cores). That run holds both
offset rows on the two-stage sense amplifier. The earlier run of commit
f9c77c1 took 431 s, and signoff printed these wall times for its checks in
that run.

.. list-table:: Checks of the built part, wall time on two cores (commit f9c77c1)
   :header-rows: 1

   * - Check
     - Wall time, s
   * - pytest
     - 67.5
   * - drc, lvs and pex
     - 19.0, 12.3 and 12.3
   * - lef and rebuilt
     - 0.5 and 0.4
   * - spec, every bench of the built cells
     - 207.1
   * - faults, six copies rebuilt and run
     - 120.5

Every bench to come on the tile is costed at the trial tile's measured rate
on C only, 27.5 s of fixed cost per run and 5.94 s per simulated ns at the
10 ps step (section Measured rates). Every Monte Carlo sample of the slice is
costed at the slice trial's measured rate on RC, 78.3 s of fixed cost and
60.34 s per simulated ns at 10 ps. The simulated ns of each bench are the
plan's, since the benches are not written yet.

.. list-table:: Allotment in core seconds
   :header-rows: 1

   * - Item
     - Netlist
     - Runs
     - Simulated ns per run
     - Core seconds
   * - The built part, pytest and the build included, measured, with both
       offset rows
     - as built
     - measured
     - measured
     - 1,256
   * - Access bench, ss_slow only
     - sram16, C
     - 1
     - 12
     - 99
   * - Pattern bench, every corner
     - sram16, C
     - 7
     - 55 at ss_slow, 40 elsewhere
     - 1,945
   * - Droop bench, every corner
     - sram16, C
     - 7
     - 12
     - 692
   * - decap_removed fault, a copy rebuilt and extracted and the droop bench
     - sram16, C
     - 7
     - 12
     - 737
   * - Power-up bench, every corner
     - sram16, C
     - 7
     - 6
     - 442
   * - Timing and control benches, every corner
     - the dummy column and the control cell, RC
     - 14
     - about 10
     - 100
   * - Setup and hold of the register cell, by bisection
     - flip_flop, RC
     - about 120
     - about 5
     - 60
   * - DRC, LVS, extraction and LEF of the new cells and the tile
     - none
     - none
     - none
     - 60
   * - Structural faults bitline_short and sense_enable_open, each a copy
       rebuilt and checked in LVS
     - none
     - 2
     - none
     - 100
   * - Sum without the slice and the Liberty
     -
     -
     -
     - 5,491
   * - Slice Monte Carlo, read_mc, 40 samples
     - sram16_slice, RC
     - 40
     - 4.93
     - 15,031
   * - Liberty of the models configuration, one corner
     - sram16, C
     - about 215 trials
     - about 18
     - 28,900

The offset bench's second run, at ff, 1.08 V and 85 C, is now part of the
built part. Before the two-stage cell it stood here as its own row of 163
core seconds, the 162.9 that the 40 samples took at tt in the step study
(section Time steps of the benches). The rows for the timing
and control benches, the register's setup and hold, the new cells' checks
and the structural faults are allotments for benches and cells not drawn
yet, sized from the cost of the built cells of like size.

The Liberty row counts the trials that the models configuration makes on
the tile at one corner. There is a capacitance trial for each of the 22
inputs (ADDR, WE, DIN and CLK), and an energy trial for each of the 38 pins.
There are three leakage states, and the 16 DOUT arcs, rising and falling, at
one grid point and one between points, make 64 trials. Setup and hold of the
21 registered inputs, each at its bound and 30% short of it, make 84, and
the CLK pulse widths 4. Each trial replays a vector path of about three
vectors of 6 ns. Signoff sets its own time step, and the row assumes the
tile's 10 ps rate.

The sum without the slice and the Liberty comes to 5,491 core seconds, over
the 5,400 mark by 91 and under the 60 minutes' 7,200 by 1,709. With the
single latch it was 5,260, under the mark by 140. The two-stage cell's
offset bench costs about twice the single latch's even at its 10 ps step,
and it runs twice. The run times vary by about 10% from run to run, so the
overrun lies within that spread, but it stands as an overrun. The next cut
would fall on the offset bench, whose bisection and read time were set on
the single latch, and on pytest, whose slowest tests were listed on commit
334d48e. The slice's 40 samples on RC add 15,031, and one Liberty corner
adds about 28,900. With the slice the run needs 20,522 core seconds, 15,122
over the mark and 13,322 over the 60 minutes. These two items
therefore stand as pending rows with their measured times, read_mc as
sram:spec:read_mc and the Liberty as capsa:view:liberty_proof, until a
cheaper form of each is found.

What else was tried
-------------------

* The largest time step of every bench (section Time steps of the benches)
  cut the built part's benches from 1,030.7 to 312.9 core seconds, and the
  tile's benches run at 10 ps, half the cost of 5 ps.
* The slice keeps the whole array, so that its word lines carry the tile's
  load, and its RC netlist holds 23,361 resistors, most of them in the
  array's supply mesh (section RC artifacts). Its rate, 60.34 s per ns, is
  ten times the whole tile's on C only.

These levers remain and were not tried.

.. list-table:: Levers not tried yet
   :header-rows: 1

   * - Item
     - Lever
   * - Slice
     - Load the word lines with cells of the access devices only beyond the
       slice's own columns, which keeps the gate load and drops most of the
       supply mesh, or judge read_mc on the slice's C-only extraction, which
       the plan would have to allow
   * - Every tile and slice run
     - The fixed cost of each run, 27.5 s for the tile and 78.3 s for the
       slice, is mostly the operating point, found by gmin stepping. A
       .nodeset from the stored data may cut it.
   * - Pattern, access and droop
     - Fewer simulated ns per corner: a shorter settled supply ramp, and a
       clock period from each corner's own access time
   * - Liberty
     - Fewer Liberty corners, down to one, and arc-by-arc benches on a part
       of the tile. One corner still costs four times the budget at the
       tile's rate.

Time steps of the benches
=========================

ngspice caps its internal time step at the print step when the ``tran`` line
names no largest step, so the earlier ``tran 2p 6.6n`` of the sense bench
took at least 3,300 time points however quiet the waveforms were. Each
transient bench now names its largest step. It is the largest step that was
tried at which every figure that a row of the specification reads from the
bench moved by at most 1% against the bench's earlier deck, at all seven
corners, where the plan asks for tt and ss_slow.

The table gives the runs of ``scripts/step_study.py`` on commit b71dc71, and
on commit 334d48e for the decoder. Core seconds are ngspice's CPU time on one
thread, summed over the seven corners for the corner benches and over the 40
mismatch samples at tt for the offset bench, with six runs at a time on an
eight-core machine. The same decks timed twice differ by up to 10%, as the
decoder's earlier deck did, 73.8 s on commit b71dc71 and 81.1 s on commit
334d48e.

.. list-table:: Time step of each bench against its earlier deck
   :header-rows: 1

   * - Bench
     - Earlier deck
     - Deck now
     - Largest change at tt
     - Largest change at ss_slow
     - Largest change at the seven corners
     - Core seconds, earlier
     - Core seconds, now
   * - Sense
     - ``tran 2p 6.6n``
     - ``tran 20p 6.6n 0 20p``
     - 0.111%, delay1_ns
     - 0.087%, delay0_ns
     - 0.119%, delay1_ns at sf
     - 15.4
     - 3.5
   * - Write
     - ``tran 2p 6.5n``
     - ``tran 20p 6.5n 0 20p``
     - 0.464%, write0_ns
     - 0.468%, write0_ns
     - 0.492%, write0_ns at ss
     - 37.6
     - 8.2
   * - Precharge
     - ``tran 2p 4.3n``
     - ``tran 10p 4.3n 0 10p``
     - 0.157%
     - 0.075%
     - 0.397% at tt_hot
     - 24.3
     - 7.9
   * - Array read
     - ``tran 5p 1.5n``
     - ``tran 10p 1.5n 0 10p``
     - 0.531%, delay0_ps
     - 0.394%, delay0_ps
     - 0.561%, delay0_ps at ff
     - 98.8
     - 63.2
   * - Decoder
     - ``tran 20p 49n``
     - ``tran 25p 49n 0 25p``
     - 0.540%
     - 0.266%
     - 0.540% at tt
     - 81.1
     - 67.2
   * - Offset, 40 samples at tt
     - 14 transients of ``tran 2p 4.6n``
     - 9 transients of ``tran 5p 3.2n 0 5p``, now ``tran 10p 3.2n 0 10p``
     - 0.269% of the sigma, no sign changed
     - not run there
     - not run there
     - 773.5
     - 162.9
   * - Leakage
     - ``tran 10n 2u``
     - unchanged
     - 0.000%
     - 0.000%
     - 0.000%
     - 2.2
     - 2.2

Together the six changed benches took 1,030.7 core seconds before and 312.9
now.

The sense bench later moved its sense enable to 385 ps and then to 400 ps
after the lines start to fall (Sense amplifier, section Read bench). Its
20 ps step was checked again each time against the same deck at 2 ps at all
seven corners. At 385 ps, on commit 0fced84, the largest change was 0.317%,
delay0_ns at ff. At 400 ps, on commit 6eec46a with the change that the next
commit made, it was 0.268%, delay0_ns at ff, with 0.074% at tt and 0.137% at
ss_slow, and the deck took 3.7 core seconds against 15.2 at 2 ps. A step of
30 ps held too, at 0.956% at ff. The offset bench runs twice in the finished run, at tt and at ff,
1.08 V and 85 C, so its cut counts twice there.

Both steps were checked again when the cell became the two-stage latch, on
the tree of commit c29cf1a, with ``scripts/step_study.py`` against the same decks
at a finer step in ``build/step_ref``. The read bench's 20 ps held every
figure within 0.617% of 2 ps at all seven corners, delay0_ns at ff, with
0.445% at tt and 0.041% at ss_slow. The offset bench's 5 ps gave the same
40-sample sigma at tt as 1 ps, 8.3312 mV, with no sign changed. Its 40
samples took 351.6 core seconds at 5 ps and 1,195.2 at 1 ps, with three runs
at a time beside other runs.

The two-stage cell's offset costs about twice the single latch's, so the
offset bench's step was tried again against the 5 ps deck, which equals 1 ps
on that cell. The runs were on the same tree, with six runs at a time.

.. list-table:: Offset bench's step on the two-stage cell, 40 samples
   :header-rows: 1

   * - Step
     - Sigma at tt, change
     - Sigma at ff, change
     - Core seconds at tt and ff
   * - 5 ps, the reference
     - 8.3312 mV
     - 9.7469 mV
     - 277.5 and 309.6
   * - 10 ps
     - 8.3312 mV, 0.000%
     - 9.8210 mV, 0.761%
     - 229.1 and 202.5
   * - 20 ps
     - 8.3312 mV, 0.000%
     - 9.8979 mV, 1.549%
     - 141.0 and 138.0

No sample's offset changed sign at either step. The bench now runs at 10 ps,
the largest step that held at both corners. The ff runs are at the corner's
own 1.2 V and 27 C, since the study sets no crossing.

The bench with a single figure shows no figure name. The leakage rows read
the operating point, not the transient, which only cross-checks them, so no
step of its 2 us transient moves a row. A step of 100 ns left every row
unchanged at every corner and saved 0.3 core seconds, and the deck was left
as it was.

Steps that held and were not taken
----------------------------------

Three benches held at a larger step than the one taken, each for a saving of
about a core second per run of seven corners.

.. list-table:: Larger steps that held
   :header-rows: 1

   * - Bench
     - Step that held
     - Largest change
     - Core seconds
     - Why the smaller step stands
   * - Sense
     - 30 ps
     - 0.977%, delay1_ns at fs
     - 3.1
     - within 0.03% of the bound
   * - Write
     - 40 ps
     - 0.715%, write0_ns at ss
     - 7.0
     - 30 ps moved by 1.077% at ss, so the change does not grow steadily
       with the step and 40 ps holding is not a margin
   * - Precharge
     - 20 ps
     - 0.875% at ff
     - 5.8
     - the earlier deck's own resolution is 1 ps, 0.42% at ff, which leaves
       20 ps no margin that the comparison can show

Steps that moved
----------------

.. list-table:: Candidates that moved a figure by more than 1%
   :header-rows: 1

   * - Bench
     - Candidate
     - Largest change
     - Corners past 1%
   * - Sense
     - 50 ps
     - 2.345%, delay1_ns at sf
     - 4 of 7
   * - Write
     - 30 ps
     - 1.077%, write0_ns at ss
     - 1 of 7
   * - Write
     - 50 ps
     - 1.244%, write0_ns at ss
     - 1 of 7
   * - Array read
     - 20 ps
     - 1.981%, delay0_ps at ss
     - 7 of 7
   * - Decoder
     - 30 ps
     - 1.126% at sf
     - 2 of 7
   * - Decoder
     - 40 ps
     - 1.859% at ff
     - 5 of 7
   * - Offset, no read of a zero before each step
     - ``benches/studies/offset_from_operating_point.sp``
     - 12.348% of the sigma, no sign changed
     - tt, the only corner run

The deck that starts each offset step from the operating point took 90.2
core seconds for the 40 samples. It shows that the state which SE's low
phase leaves in the amplifier sets its decision, so the read of a zero before
each step stays.

The offset bench
----------------

The offset bench took three cuts. Its largest step was 5 ps, and is 10 ps on the two-stage cell (section above). Its bisection
runs 7 steps in place of 12, which leaves an interval of 1.56 mV in place of
0.049 mV, under a tenth of the sigma. Each step reads DOUT 1.0 ns after SE's
50% crossing, past the read bench's bound of 0.8 ns, so a transient ends at
3.2 ns in place of 4.6 ns. The sigma of the 40 samples moved from 18.3767 mV
to 18.3272 mV, and no sample's offset changed sign.

The precharge measure
---------------------

The earlier precharge bench read the settling time from a flag that was 1
while both lines stood within 5% of the supply and 10 mV of each other, so
the time fell midway between two time points and moved with the step. Run
at 10 ps, that deck moved by 1.544% at sf, in a run of the study on commit
334d48e at sf, tt and ss_slow. The bench now reads the same condition as a margin, the
least of the three distances to its bounds, and finds where that margin last
turns positive. The margin is continuous, so ngspice places the time between
time points. The earlier deck, with its flag at 2 ps, stays the reference.

Running the study
-----------------

``scripts/step_study.py`` prepares each deck through ``signoff sim`` at each
corner, or at each mismatch sample with ``--samples``, runs each prepared
netlist again in ngspice on one thread, and compares every figure that the
rows read with the reference deck's. It writes ``study.csv`` into the folder
of the bench, with the largest change of each candidate at each corner, its
core seconds and whether it holds. For a Monte Carlo bench it compares the
sigma and counts the samples whose sign changed.

You name candidates as other decks, or as print and largest steps that the
study writes into a copy of the reference. The runs in the tables above were
these.

.. code-block:: text

   python scripts/step_study.py sense --reference OLD/sense.sp \
       --deck chosen=benches/sense.sp --step 10p,10p --step 30p,30p \
       --step 50p,50p --corner tt --corner ff --corner ss --corner fs \
       --corner sf --corner tt_hot --corner ss_slow --jobs 6
   python scripts/step_study.py offset --reference OLD/offset.sp \
       --deck chosen=benches/offset.sp \
       --deck no_reset=benches/studies/offset_from_operating_point.sp \
       --samples 40 --corner tt --jobs 6

OLD holds each bench's deck of commit ea84a82, taken with ``git show``. The
write bench ran with ``--step`` at 30, 40 and 50 ps, the array read bench at
20 ps, the decoder at 25, 30 and 40 ps against its own deck, and the leakage
bench at 100 ns. The precharge bench's candidates at 5 ps and 20 ps are the
deck of commit b71dc71 with its ``tran`` line changed, since the reference
keeps the earlier measure.

The test suite's own cost
-------------------------

``pytest --durations=10`` ran on a clean clone of each commit, pinned to two
cores with ``taskset -c 0,1``. On commit ea84a82, before the step study, 1,009
tests passed in 100.9 s. On commit 334d48e, 1,033 passed in 49.4 s.

.. list-table:: Ten slowest tests on commit 334d48e, two cores
   :header-rows: 1

   * - Test
     - Phase
     - Seconds
     - On commit ea84a82
   * - test_build, parts_of_the_same_name_are_drawn_alike
     - call
     - 5.82
     - 27.91
   * - test_row_decoder, word_lines_leave_at_the_array_rows
     - setup
     - 4.01
     - 23.28
   * - test_sizing_models, fit_reproduces_the_committed_models
     - call
     - 2.78
     - 2.51
   * - test_sizing_study, extracted_candidate_runs_at_one_corner
     - call
     - 2.30
     - 2.01
   * - test_crossings, run_on_the_schematic_cell
     - call
     - 1.66
     - 1.95
   * - test_stability_plots, plots_of_the_schematic_cell
     - call
     - 1.57
     - under 1.15
   * - test_stability_benches, trip_agrees_with_a_held_bit_line_transient,
       BLB
     - call
     - 1.40
     - under 1.15
   * - test_stability_benches, trip_agrees_with_a_held_bit_line_transient,
       BL
     - call
     - 1.35
     - under 1.15
   * - test_hand_estimates, every_device_estimate_agrees_with_ngspice
     - setup
     - 1.17
     - 1.51
   * - test_stability_benches, lost_read_state_has_no_square_and_no_margin
     - setup
     - 1.05
     - under 1.15

The two slowest drew the bit-cell core's plan again for every cell that an
array, its straps and the periphery place. The core now plans itself once
and keeps the plan. No test of the ten repeats a simulation that ``signoff
run`` makes. The sizing study's test runs the symmetric reference in the
asymmetric cell's slot, the crossings and plots run the schematic cell, and
the trip test holds a bit line in a transient that signoff does not run.
