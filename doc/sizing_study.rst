============
Sizing study
============

The sizing study chooses the device sizes of both bit cells on the benches
that sign them off. It sizes the symmetric reference ``bitcell_sym`` first and
freezes it, then sizes the asymmetric cell ``bitcell_asym`` against it. You run
it with ``make study`` after a change of the benches, the cell generator or the
kit's models. It writes the sizing table ``capsa/cells/table.toml``, the
candidate tables at the end of this guide, and the three records of the
leakage row in ``signoff/out_of_reach/``.

How a candidate is judged
=========================

A candidate is a full set of six sizes. The study draws it with the bit-cell
generator, merges its GDS and extracts it with ``signoff extract`` in a project
folder of its own, so each figure comes from the netlist that signoff would
judge. It then runs the benches of the specification's rows on that netlist.

.. list-table:: Runs of each candidate
   :header-rows: 1

   * - Bench
     - Where
     - Judged against
   * - butterfly and writetrip
     - The seven locked corners, as each row names them
     - hold_snm0, hold_snm1, read_snm0, read_snm1, write_trip_bl and
       write_trip_blb
   * - butterfly and writetrip
     - The three crossings of the datasheet range: ss, 1.08 V, -40 C, ff,
       1.08 V, 85 C and ff, 1.32 V, -40 C
     - The same six rows, each figure against its row's limit
   * - butterfly and writetrip
     - 40 mismatch samples at tt, seeds 1 to 40, drawn as signoff draws them
     - The six rows ending in _mc
   * - leakage
     - tt_hot, against the frozen reference
     - leak0_ratio and leak1_ratio

A candidate meets the rows only if every row holds at every corner, at the
crossings and over all 40 samples. The samples run only where every corner and
crossing is met. The study quotes the leakage ratios of every candidate, and
chooses only among those that meet every stability row.

The crossings hold the hold SNM to 300 mV as well, although the specification
sets hold SNM at 1.2 V only. That follows the crossings run of the stability
guide, and it is the bar that stops PUL at 1 um below.

For each asymmetric candidate the study also makes the change of each cell
fault and judges the row that the fault is meant to fail (see Faults).

The reference
=============

``bitcell_sym`` is the smallest symmetric cell that meets the hold SNM, read
SNM and write-trip rows with the same margins that are asked of the asymmetric
cell. Smallest means the least drawn area, and among cells of equal area the
least gate area. The study tries PD widths from 0.15 to 0.4 um in 0.01 um
steps, each with PG lengths of 0.13, 0.15 and 0.2 um, with PU and the PG width
at 0.15/0.13 and 0.15 um.

All 78 candidates meet every row. The layout has the same area for every PD
width up to 0.3 um, so the gate area decides, and the reference is the cell of
minimum devices, PU, PD and PG all at 0.15/0.13 um. Its worst read SNM is
156.8 mV, at the ff, 1.08 V, 85 C crossing. It is frozen in the sizing table
with that reason, and its sizes are never changed to improve a ratio.

A cell ratio of one meets the read rows in this kit, with 36.8 mV to spare at
that crossing. Read SNM at fs even falls a little from PD 0.15 um to 0.17 um
before it rises with width, and the zero-state leakage dips over the same
widths.

.. list-table:: The reference against its PD width, PG at 0.15/0.13 um, from the study run
   :header-rows: 1

   * - PD W/L
     - Worst read_snm1 over the corners, mV
     - Worst write_trip_blb, mV
     - Zero-state leakage at tt_hot, pA
   * - 0.15/0.13
     - 176.5 at fs
     - 347.6 at ss_slow
     - 163.0
   * - 0.17/0.13
     - 174.9 at fs
     - 352.6 at ss_slow
     - 158.1
   * - 0.2/0.13
     - 178.1 at fs
     - 351.6 at ss_slow
     - 161.3
   * - 0.3/0.13
     - 199.9 at fs
     - 335.6 at ss_slow
     - 190.0

The planning runs took a reference with PD at 0.3 um, which leaks 190.0 pA in
the zero state. The frozen reference leaks 163.0 pA, so every ratio of the
asymmetric cell is measured against a smaller figure than the plan assumed.

The asymmetric cell
===================

``bitcell_asym`` starts from the reference and keeps its PDL, PUR and PGL. In
the zero state PUL, PDR and PGL leak with the full supply across them. PDR and
PGL are at the kit's least width and length already, and the lv NMOS leaks more
at longer length, so PUL is the one device left whose length cuts the zero-state
leakage. PGR and PDR set read SNM in the one state, and PGR sets the write
trip through BLB.

.. list-table:: Trend of each device, from the study's sweep
   :header-rows: 1

   * - Device
     - Move
     - Effect
   * - PUL
     - Lengthen from 0.13 to 2 um
     - ratio0 falls from 1.0 to 0.768, with PDR and PGR at the reference's
       sizes. Read SNM1 at the ff, 1.08 V, 85 C crossing falls from 156.8 to
       48.1 mV, and hold SNM1 there from 399.5 to 290.2 mV, because the long
       PUL lowers the trip point of the Q-side inverter. The write trip
       through BL rises.
   * - PGR
     - Lengthen from 0.13 to 0.5 um
     - Read SNM1 at that crossing rises from 71.1 to 164.4 mV with PUL at 1 um.
       The write trip through BLB falls from 347.6 to 226.7 mV, and ratio1
       rises from 1.06 to 4.01, because the lv NMOS leaks more at longer
       length and PGR carries the supply in the one state.
   * - PDR
     - Widen from 0.15 to 0.3 um
     - ratio0 is least at 0.18 um, 0.753 with PUL at 1 um, against 0.787 at
       0.15 um, 0.777 at 0.21 um and 0.918 at 0.3 um. Only PDR changes between
       these, so an lv NMOS of 0.18 um leaks less than one of 0.15 um. Read
       SNM1 at ff falls a little from 0.15 to 0.2 um before it rises.

The three attempts at the leakage row follow the architecture. The first is a
sweep of PUL length, PDR width and PGR length. The second pairs PDR widths
with PGR lengths at the best PUL length of the sweep. The third gives PDR, PGL
or both a gate length of 5 or 10 um.

Chosen sizes
============

Of the 162 asymmetric candidates, 80 meet every stability row. The study
chooses on the specification's rows alone. It takes the least ratio0, the one
row still unmet, then the least ratio1, the stretch row, and then the least
area. Ratios count to three decimals, the precision of the figure.

.. list-table:: Final sizes, drawn W / L in um
   :header-rows: 1

   * - Device
     - bitcell_sym, frozen
     - bitcell_asym, final
   * - PUL
     - 0.15 / 0.13
     - 0.15 / 1
   * - PUR
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PDL
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PDR
     - 0.15 / 0.13
     - 0.18 / 0.13
   * - PGL
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PGR
     - 0.15 / 0.13
     - 0.15 / 0.35

PUL stops at 1 um, because at 2 um hold SNM with a one stored falls to
290.2 mV at the ff, 1.08 V, 85 C crossing, whatever PGR is. With PUL at 1 um
and PDR at 0.18 um, PGR sets a window: at 0.3 um read SNM1 at that crossing is
107.6 mV, at 0.35 um 120.5 mV, and at 0.7 um the write trip through BLB falls
to 142.7 mV at sf. ratio0 is the same across the window, so the least ratio1
takes the shortest PGR, 0.35 um.

.. list-table:: Margins of bitcell_asym, from the study run, the same figures as signoff's in make test
   :header-rows: 1

   * - Row
     - Worst, mV
     - Where
     - Margin, mV
   * - hold_snm1
     - 364.6
     - ff
     - 64.6
   * - read_snm0
     - 184.8
     - fs
     - 64.8
   * - read_snm1
     - 152.2
     - ff
     - 32.2
   * - write_trip_blb
     - 289.7
     - sf
     - 139.7
   * - read_snm1_mc
     - 162.3
     - tt sample 9
     - 42.3
   * - hold SNM1 at the crossings
     - 311.5
     - ff, 1.08 V, 85 C
     - 11.5
   * - read SNM1 at the crossings
     - 120.5
     - ff, 1.08 V, 85 C
     - 0.5

The tables at the end of this guide hold every row. Every figure of the chosen
cell at the locked corners and samples equals signoff's figure of the same
row in ``make test`` to the printed digit, since both run the same benches on
the same extraction. The crossings agree with ``make crossings``, and the
study's drawn area of the cell, 10.548 um2, equals signoff's area_um2. The
read margin at the ff, 1.08 V, 85 C crossing is thin. That crossing is no locked
corner, and a longer PGR would widen it at the cost of ratio1 and of the write
trip through BLB.

Average over the stored bits
============================

The asymmetric cell saves leakage only where its bits hold a zero. With ratio0
and ratio1 its leakage with a zero and with a one stored, over the
reference's, and f the fraction of bits that hold a zero, it leaks on average
f times ratio0 plus 1 - f times ratio1 of the reference. That equals the
reference at the break-even fraction (ratio1 - 1) / (ratio1 - ratio0), and the
cell leaks less than the reference on average only when more of its bits hold
a zero.

The technical report "Asymmetric-Cell Caches: Exploiting Bit Value Biases to
Reduce Leakage Power in Deep-Submicron, High-Performance Caches" measured, in
its section on the bit-value distribution, about 80% zeros in level-one data
caches and a little over 60% in instruction caches. The study writes the
break-even fraction of the chosen cell and the average leakage of both cells
at 80% and 60% zeros into the section "Average over the stored bits" of the
tables below, from its own figures at tt_hot. Zero-state leakage alone, which
leak0_ratio judges, does not tell what the cell costs on a real mix of bits.

Leakage row
===========

No candidate meets leak0_ratio, and none can while the reference is the cell
of minimum devices. The hand sizing's models put the reference's zero-state
leakage at tt, 85 C at 164 pA, of which PUL carries 40.6 pA and PDR and PGL
59.1 pA each. The asymmetric cell can only cut the PUL path. PGL keeps the
reference's size, no PDR of the study leaks much less than the reference's,
and a longer NMOS leaks more. The chosen cell leaks 122.7 pA with a zero
stored, and the models give its PUL of 1 um about 6 pA of that, so even a PUL
that leaked nothing would leave ratio0 near 0.72 against at most 0.5. The
planning runs found a floor near 0.6 against a reference with PD at 0.3 um,
which leaks more than the frozen reference.

The least ratio0 that the study found within the stability rows is 0.753,
from the chosen cell, in the study run that wrote the tables below and in
signoff's run in ``make test``. The least of any candidate is 0.748, with PUL
at 2 um, PDR at 0.2 um and PGR at 0.13 um. It misses read_snm1 at ff, at
68.9 mV, and read and hold SNM1 at the ff, 1.08 V, 85 C crossing.

The three attempts of the architecture each have a record in
``signoff/out_of_reach/``, which the study writes.

.. list-table:: The three attempts at leak0_ratio
   :header-rows: 1

   * - Attempt
     - Record
     - Candidates
   * - A sizing sweep within all rows
     - ``leak0_ratio_sweep.md``
     - PUL length, PDR width and PGR length on a grid
   * - The PDR and PGR pairings
     - ``leak0_ratio_pairings.md``
     - PDR widths from 0.15 to 0.3 um with PGR lengths from 0.13 to 1 um, at
       the sweep's best PUL length
   * - A very long NMOS
     - ``leak0_ratio_long_nmos.md``
     - PDR, PGL or both at 5 and 10 um gate length

Signoff lets a row with the records of three attempts stand at a release as
out of reach. The locked row leak0_ratio names the three records in its
``out_of_reach`` key, and signoff notes them in its run. The row stays open
in signoff/pending with its best figure. A test checks that the study wrote
three records that differ.

Faults
======

Each cell fault is a patch in ``tests/faults/`` whose first lines say that it
is a deliberate test bug. It makes the sizing table reader change one device
of bitcell_asym, and signoff applies it to a copy of the project, rebuilds the
copy with ``make`` and runs the row that the fault is meant to fail. The
study makes the same change to each candidate, and its tables say whether the
changed candidate fails that row.

.. list-table:: Cell faults
   :header-rows: 1

   * - Fault
     - Change
     - Row
     - On the final cell
   * - weak_access_min_length
     - PGL at the kit's least gate length, 0.13 um
     - leak0_ratio
     - No change, since PGL is at 0.13 um already. leak0_ratio fails without
       the fault too, so the fault can catch nothing.
   * - weak_pulldown_narrow
     - PDR at the width of PGR, 0.15 um
     - read_snm1
     - read_snm1 at ff rises from 152.2 to 163.3 mV, so the row still passes

Neither fault can fail its row on a sound cell of this kit. PGL is shortest in
every candidate but those of the third attempt, and on those the change cuts
leakage, because the lv NMOS leaks more at longer length. Of the 80 candidates
that meet every stability row, 17 have PDR at the width of PGR, so the change
does nothing, and none of the other 63 fails read_snm1 with it. Finding 9 of
Design review of the plan foresaw this. Both faults stay as entries in
``signoff/sram.toml`` and stand in signoff/pending with these reasons, and the
cell is not weakened to catch them.

Running the study
=================

``make study`` runs ``scripts/sizing_study.py reference --write`` and then
``scripts/sizing_study.py asymmetric --write``, each on four workers, with
one ngspice thread per run and one run folder per candidate under
``build/study``. Set ``JOBS`` to change the number of workers. On this
machine more than four workers slowed each ngspice run by more than they
added. In a timed run, eight butterfly decks of 0.5 s each took 3.2 s side by
side, against 0.6 s for four. The study does not run in CI.

.. list-table:: What each step writes
   :header-rows: 1

   * - Step
     - Writes
   * - reference
     - ``build/study/reference.csv`` with every figure of every candidate, and
       its tables in ``build/study/reference_tables.rst``, which the
       asymmetric step reads. With
       ``--write`` it freezes the smallest candidate in the sizing table. Once
       the reference is frozen it leaves the table as it is, and fails if the
       smallest candidate is no longer the frozen one.
   * - asymmetric
     - ``build/study/sweep.csv``, ``pairings.csv`` and ``long_nmos.csv``, and
       its tables in ``build/study/asymmetric_tables.rst``. With
       ``--write`` it writes the chosen cell into the sizing table, the three
       records into ``signoff/out_of_reach/`` and the tables below into
       ``doc/sizing_study_tables.rst``.

After the study, run ``make views`` and ``make test``, so the committed views
and the sign-off follow the new sizes, and ``make crossings``, ``make mc`` and
``make plots`` for the stability guide.

A candidate that can't be drawn, extracted or simulated fails the whole study,
never a silent skip. The study's first run stopped that way on the third
attempt. The bit-cell generator left the QB node open for a PDR of 5 um,
because the gap line of the node ended short of the long device's drain, and
the extraction's match refused it. The generator now runs the gap lines of Q
and QB to their pull-down drains, which leaves every cell of ordinary sizes
as it was drawn.

The tables below and the three records come from one whole run of ``make
study`` with four workers, 78 reference candidates and 162 asymmetric ones in
50 minutes, while the machine's other four cores ran tests and sign-off runs.
It ranked ties at the stated resolution, so the pairings record now names the
PGR of 0.13 um as the least-ratio0 candidate of that attempt. That candidate
and the one of 0.15 um that an earlier run named leak the same with a zero
stored, because PGR has no voltage across it in that state.

Tables
======

.. include:: sizing_study_tables.rst
