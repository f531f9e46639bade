=================
Stability benches
=================

Three ngspice benches judge the static stability of bitcell_asym. The
butterfly bench gives the hold and read SNM of each stored value, the N-curve
bench gives the zero crossings and the voltage margin (SVNM) of each state,
and the write-trip bench gives the highest bit-line voltage that still writes
the cell. Signoff runs the butterfly and write-trip benches on the extracted
cell (RC) at the corners of their rows and in the 40-sample mismatch rows at
tt. The SNM proof runs the N-curve bench beside the butterfly bench and checks
one against the other.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Deck
     - Rows of the specification
   * - butterfly
     - ``benches/butterfly.sp``
     - hold_snm0, hold_snm1 (at least 300 mV at tt, ff, ss, fs, sf and
       tt_hot), read_snm0, read_snm1 (at least 120 mV at every corner), and
       the four rows of the same figures over 40 mismatch samples at tt
   * - writetrip
     - ``benches/writetrip.sp``
     - write_trip_bl, write_trip_blb (at least 150 mV at every corner), and
       their two mismatch rows
   * - ncurve
     - ``benches/ncurve.sp``
     - None. The SNM proof runs it.

Bias
====

Hold leaves the word line at VSS and both bit lines at VDD. Read raises the
word line to VDD with both bit lines at VDD. The write trip holds the word
line at VDD, holds one bit line at VDD and sweeps the other down.

Butterfly bench
===============

You can't cut the loop of an extracted cell, so the bench forces one storage
node at a time. A controlled source drives Q through 1 mOhm to the voltage of
QB plus an offset c, while QB hangs on 1 POhm, and a DC sweep of c gives the
QB-side curve (QB against the forced Q). Then the two resistors are swapped
with ``alter``, QB is driven to Q less c, and the same sweep gives the Q-side
curve. One instance carries both sweeps, so a mismatch sample is one cell.

The offset c = Q - QB runs from -1.1 VDD to 1.1 VDD in 2 mV steps. Points of
equal c on the two curves lie on one line of slope one, which is the diagonal
of a square whose corners touch both curves. The side of that square is half
the difference of Q + QB between the curves, and the bench prints the largest
side in each lobe. Sweeping past the rails makes the crossings at the stable
points of hold, which sit on the rails, clean sign changes. A diagonal counts
only if both its ends lie within the rails, since past each stable point the
curves run on outside them.

The lobes lie between the three crossings of the curves. The zero lobe runs
from the stable point with Q low to the metastable point, and the one lobe
from there to the stable point with Q high. A cell whose curves cross once
keeps one state only. The lost state's SNM is printed as 0, and the kept
state's lobe runs from its crossing to the end of the sweep. Any other count
prints no SNM, and the row fails as not measured.

.. list-table:: Figures of the butterfly bench, for hold and for read
   :header-rows: 1

   * - Figure
     - Meaning
   * - hold_snm0_mv, hold_snm1_mv, read_snm0_mv, read_snm1_mv
     - Side of the largest square in the zero and the one lobe
   * - hold_crossings, read_crossings
     - How often the two curves cross, 3 for a cell that keeps both states
   * - hold_cross1_q_mv, hold_cross1_qb_mv, and so on up to cross3
     - Q and QB at each crossing, from the zero state through the metastable
       point to the one state

The bench also writes ``hold_curves.txt`` and ``read_curves.txt`` into its run
folder, with both curves and the square side against c.

N-curve bench
=============

The N-curve bench closes the loop and forces a single node through 1 mOhm,
sweeping it from -0.1 VDD to 1.1 VDD in 1 mV steps. It takes the current that
the source drives into the cell. For the zero state it sweeps Q, and for the
one state QB, so each N-curve starts at the stable point where its node is
low. It runs with the word line low and with it high, so the hold N-curves are
matched to the hold butterfly and the read N-curves to the read butterfly.

.. list-table:: Figures of the N-curve bench, for hold and for read, state 0 and 1
   :header-rows: 1

   * - Figure
     - Meaning
   * - hold_ncurve0_cross1_mv, cross2, cross3
     - Zero crossings of the current, rising along the swept node. The first
       is the stable point, the second the metastable point.
   * - hold_svnm0_mv
     - Second crossing less the first, the static voltage noise margin
   * - hold_ncurve0_crossings
     - How often the current crosses zero

With a single crossing the cell keeps one state. If the swept node is low
there, no voltage within the sweep flips the cell, and its SVNM is printed as
the distance from the crossing to the end of the sweep. If the node is high
there, the state is lost and its SVNM is 0.

Write-trip bench
================

One instance stores a one and has BL swept down from VDD to 0 in 1 mV steps.
Another stores a zero and has BLB swept the same way. A nodeset starts each in
its state, and the bench refuses to print if either has not. Each step of a DC
sweep starts from the last solution, so the cell keeps its state until that
state vanishes, and the node being written then jumps to the supply.
trip_bl_mv is BL where QB rises through VDD/2, and trip_blb_mv is BLB where Q
does. A cell that is not written down to 0 V prints no trip, and the row fails
as not measured.

Results
=======

These figures come from ``signoff run signoff/sram.toml`` in ``make test`` on
the extracted cell of the final sizes in the sizing table (Sizing study).
Every stability row is met.

.. list-table:: Stability rows, final sizes, extracted cell
   :header-rows: 1

   * - Row
     - Limit, mV
     - Worst, mV
     - Where
     - Greatest, mV
   * - hold_snm0
     - at least 300
     - 498.4
     - fs
     - 545.1
   * - hold_snm1
     - at least 300
     - 364.6
     - ff
     - 484.9
   * - read_snm0
     - at least 120
     - 184.8
     - fs
     - 246.9
   * - read_snm1
     - at least 120
     - 152.2
     - ff
     - 242.7
   * - write_trip_bl
     - at least 150
     - 466.6
     - ss_slow
     - 632.6
   * - write_trip_blb
     - at least 150
     - 289.7
     - sf
     - 469.7
   * - hold_snm0_mc
     - at least 300
     - 494.6
     - tt sample 26
     - 558.7
   * - hold_snm1_mc
     - at least 300
     - 385.4
     - tt sample 9
     - 453.7
   * - read_snm0_mc
     - at least 120
     - 171.5
     - tt sample 14
     - 260.7
   * - read_snm1_mc
     - at least 120
     - 162.3
     - tt sample 9
     - 234.4
   * - write_trip_bl_mc
     - at least 150
     - 531.6
     - tt sample 2
     - 625.6
   * - write_trip_blb_mc
     - at least 150
     - 295.6
     - tt sample 39
     - 432.7

Read SNM with a one stored is the tightest row, set by PDR against PGR and by
the long PUL, as finding 4 of Design review of the plan expects. It is
lowest at ff.

.. image:: butterfly.png
   :alt: Read butterfly of bitcell_asym at tt, with the largest square in each lobe

The read butterfly above is drawn by ``make plots`` at tt on the extracted
cell. ``scripts/stability_plots.py`` generates it, says so in the PNG's
metadata, and fails if a drawn square differs from the bench's SNM by more
than 1 mV. It also writes the full butterfly and N-curve plots into
build/plots.

SNM proof
=========

``scripts/snm_proof.py`` runs after signoff in ``make test``. At every corner
of the butterfly rows it runs the butterfly and N-curve benches on the
extracted cell that signoff judged, and checks three things.

.. list-table:: What the SNM proof checks
   :header-rows: 1

   * - Check
     - Bar
   * - Each butterfly crossing against the N-curve crossing at the same word-line
       level. Q of the butterfly's crossings is matched to the zero-state
       N-curve in order, and QB to the one-state N-curve in reverse order.
     - Equal counts, and at most 1 mV apart
   * - A lobe with a positive SNM
     - A positive SVNM for the same state
   * - Each SNM of its own run against signoff's figure of the same row and
       corner, read from spec/values.csv
     - At most 0.01 mV apart

In the run of ``make test`` on the final sizes, all 12 crossings at each of
the seven corners matched, and the worst distance was 0.027 mV (read,
metastable point, at ss). Every SNM agreed with signoff's.

The proof doesn't run the mismatch samples, and the N-curve is not judged by
any row of the specification. The forced node is the piece of the extracted
net that holds the gates, so the forcing current of a curve flows through
about 33 Ohm of the node's wiring to the drains of the inverter that is cut.
That inverter's output is not read in that sweep, so the drop does not enter
the curve.

Hand checks
===========

The tests run the three benches on the schematic view at tt and check each
kind of figure a second way.

.. list-table:: Second calculations in tests/test_stability_benches.py
   :header-rows: 1

   * - Figure
     - Second calculation
     - Agreement seen
   * - All four SNMs
     - A search of the largest axis-parallel square in each lobe without
       rotation, from the two curves that the bench wrote
       (``capsa.study.stability.largest_square``), bar 1 mV
     - within 0.003 mV
   * - The kept lobe of a cell that keeps one state
     - The same search on a test cell with a weak PDR and a wide PGR, whose
       read loses the one state. The bench must print 0 for the lost state,
       in the butterfly and the N-curve, and no write trip.
     - within 0.001 mV (231.0 mV)
   * - SVNM
     - The difference of the printed crossings
     - exact
   * - trip_bl_mv, trip_blb_mv
     - A 100 ns transient with the bit line held 20 mV below the trip, which
       must write the cell, and 20 mV above, which must not
     - both hold

Crossings
=========

``make crossings`` extracts bitcell_asym with ``signoff extract`` and runs the
butterfly and write-trip benches at three crossings of the datasheet range
that no locked corner covers. It judges each figure against the least value of
its locked row, writes the table below, and exits non-zero if any case fails.
It does not run in CI. Run it again whenever the sizes change.

.. include:: crossings_table.rst

In the run that wrote this table, on the final sizes, every case is met. The
tightest is read_snm1 at ff, 1.08 V, 85 C, at 120.5 mV against 120 mV, and
hold_snm1 there is 311.5 mV against 300 mV. The sizing study chose PGR as
short as this crossing allows, so this case is the edge of the final cell.

Longer Monte Carlo
==================

``make mc SAMPLES=N`` runs the butterfly and write-trip benches through
``signoff sim`` at tt with N mismatch samples (300 unless you set it). The
mismatch rows are then judged over N samples, and the results stay in
build/signoff/sram.sim.butterfly and build/signoff/sram.sim.writetrip.

.. list-table:: make mc SAMPLES=300 on the final sizes, extracted cell, mV
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Mean less 6 sigma
   * - hold_snm0_mv
     - 526.2
     - 15.6
     - 468.2
     - 432.4
   * - hold_snm1_mv
     - 422.9
     - 19.3
     - 377.5
     - 306.9
   * - read_snm0_mv
     - 215.2
     - 22.8
     - 154.6
     - 78.5
   * - read_snm1_mv
     - 199.2
     - 20.7
     - 138.3
     - 75.3
   * - trip_bl_mv
     - 579.0
     - 26.4
     - 504.6
     - 420.3
   * - trip_blb_mv
     - 382.3
     - 30.4
     - 295.6
     - 200.0

Every one of the 300 samples meets its row. Six sigmas below the mean, read
SNM falls under 120 mV in both states, to about 75 mV. The specification asks
for 40 samples only, so this is no miss of a row. It says how much of the
read margin a larger array would spend on mismatch.
