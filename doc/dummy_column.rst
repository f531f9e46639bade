==============
Dummy column
==============

The dummy column times the read and gives the sense amplifiers their
reference. Its cores and its periphery are drawn and signed off: the wired
cores in the tile's array and in ``array_dummy``, and the periphery under
them in ``dummy_column``. Its timing bench, the run at the crossings and the
copy with the timing cells on the faster side are not written yet, so the
cell stands in signoff/pending under capsa:cell:dummy_column. This guide
sets out the design, the hand estimates and the study on the trial tile
that chose it.

Design
======

The column holds cores of the same asymmetric cell as the data columns,
wired to a fixed value and never written, with the data columns'
precharge-equaliser on each of its lines. The wired cores are built and
signed off as bitcell_asym_zero and bitcell_asym_one (Bit cells, section
Wired cores). Each ties its high node to VDD, so that it reads through the
access device and the pull-down of a data cell. ``array_dummy`` stacks them
into the column's 16 rows, a reference column and a timing column at the
array's pitch, and is signed off too (Bit-cell array, section The dummy
column's cores).

.. list-table:: Lines of the dummy column
   :header-rows: 1

   * - Line
     - Cells on it
     - Load
     - Use
   * - DB
     - One reference cell per row on that row's word line, wired to store a
       zero, so that BL falls through PGL and PDL in every read
     - The column's bit line, the sixteen amplifiers' DB halves of the
       reference pair and the DB lines across the tile
     - Pushes every amplifier towards a one by the pair's weight of 0.15
       (Sense amplifier, section Weighting of the reference pair)
   * - D
     - The same cells' BLB, which stays at the supply
     - As DB
     - The reference pair's other half
   * - Timing line
     - One timing cell per row on that row's word line, wired to store a
       one, so that BLB falls through PGR and PDR, the devices of the slower
       data read
     - The column's bit line and the sense-enable threshold inverter
     - Fires sense enable through the control cell

A timing cell on each row meets the word line where the data cells of that
row meet it, and the dummy column is the last on the word line, so the
timing cells see the word line no earlier than any data cell.

Periphery cell
==============

``DummyColumn`` in ``capsa/cells/dummy_column.py`` draws the periphery in
the dummy column's slot of the tile, three columns wide and as tall as the
column periphery, 9.39 um by 99.51 um. From the top edge down it holds the
precharge-equalisers of the reference column and of the mirrored timing
column, the data columns' own cell, and at the foot of the timing column the
threshold inverter, its PMOS under the precharge row's VDD rail and its NMOS
over a VSS rail of its own. The timing line drops on Metal2 to the
inverter's gate and has no other load. DB and D run down on Metal2 at the
reference column's bit-line positions and leave at the left edge on Metal3
at the heights of the sense stacks' reference lines, where the tile's slot
asks for them. The inverter's output, TRIGGER, runs down on Metal3 to the
bottom edge for the control cell.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - DB, D
     - Metal2 at the top edge, and Metal3 at the left edge at each
       amplifier row
     - The reference column's BL and BLB, the reference lines
   * - TIMING_BL, TIMING
     - Metal2 at the top edge
     - The timing column's BL, which only its precharge holds, and BLB,
       the timing line
   * - PCHB
     - Metal1 across the full width
     - Precharge, low while CLK is low
   * - TRIGGER
     - Metal3 at the bottom edge
     - The threshold inverter's output, rising when the timing line falls
       past its threshold
   * - VDD, VSS
     - Metal1 rails
     - Supplies

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size (um)
   * - Two precharge-equalisers
     - three PMOS of 0.8 / 0.13 each, as in every data column
   * - XTHRESHOLDP, XTHRESHOLDN
     - 1.0 / 0.13 and 0.5 / 0.13, an inverter whose threshold is not
       measured yet

.. figure:: dummy_column.png

   The dummy column's periphery, 9.39 um by 99.51 um, drawn by ``make
   pictures``

The cell passes DRC, LVS, extraction and LEF in ``signoff run
signoff/sram.toml``. Its generator takes the slot's height and the heights
of D and DB from the tile's floor plan, and refuses a reference line above
the foot of the precharge-equalisers. The threshold inverter's sizes are
set by hand and not yet timed. The study below puts its threshold in the
right range, and the timing bench will time it.

Hand estimates
==============

A data line in the tile carries 38.4 fF, of which 20.3 fF is the sense
amplifier's bit-line pair (Precharge-equaliser, section Sizing). A timing
line carries the column's bit line, 16.1 fF on the bare array (Bit-cell
array, section Read bench), its precharge-equaliser and the inverter's
gate, about 18.5 fF. With the same cell current it falls 38.4 / 18.5 = 2.1
times as fast as the data line of a one. When it has fallen to 70% of the
supply, 0.36 V at 1.2 V, the one's data line has fallen about 0.36 / 2.1 =
0.17 V, and at 50% about 0.29 V. The timing cell's current falls as its
line falls further than the data line, so the bench gives more than these.

DB carries the column's bit line, sixteen reference halves of 4 fingers of
0.15 um by 0.4 um, about 3.0 fF each by gate area at the bit-line pair's
20.3 fF for 1.6 um2, and about 15 fF of Metal3 and Metal5 across the tile,
about 80 fF in all. One reference cell per row then drops DB at about
38.4 / 80 = 0.48 of a zero's data line. The one read's net, BLB's fall plus
0.15 of DB's, loses about 0.15 x 0.52 of the zero line's fall against a DB
as fast as a data line, 16 mV at the read bench's 205 mV. The zero read's
net gains as much.

Study on the trial tile
=======================

``scripts/timing_line_study.py`` derives two decks from the tile read bench
into ``benches/studies``, on the trial tile ``sram16_trial``, whose array
ends in the dummy column's two wired columns, each line with a bench
precharge and no other load. ``timing_line_slow.sp`` times BLB[17], which
the timing cores pull down through PGR and PDR as the planned timing line.
``timing_line_fast.sp`` times BL[16], which the reference cores pull down
through the minimum-length PGL, as a timing column on the faster side would.
Each deck reads rows 0 and 15 in turn and prints the time from the word line
at 50% to the line's fall to 70% and to 50% of the supply, and the fall of
the first and last data columns of each value at that time. The study ran
each deck at every corner through ``signoff sim`` on the C-only extraction,
on the tree that wired the two columns into the trial, on top of commit
375fd63. An earlier run of the same study, on commit b1d0fb3 before the
columns were wired, set one unwired column 16 to either value by initial
condition. It fired the PGR side 8 ps to 27 ps sooner, with 9 mV to 23 mV
less of the one's fall, since that line lay one column nearer the decoder
and in a column of data cores. Its PGL side agreed within 4 ps and 3 mV.

.. list-table:: Timing line at 70% of the supply, slowest read of the two rows
   :header-rows: 1

   * - Corner
     - PGR side, time from WL, ps
     - PGR side, least one and zero fall, mV
     - PGL side, time from WL, ps
     - PGL side, least one and zero fall, mV
   * - tt
     - 230.9
     - 197.2 and 275.5
     - 181.3
     - 151.6 and 205.2
   * - ff
     - 184.1
     - 195.9 and 269.9
     - 146.5
     - 153.2 and 204.9
   * - ss
     - 302.0
     - 198.0 and 274.0
     - 234.3
     - 146.9 and 205.1
   * - fs
     - 209.4
     - 197.8 and 271.5
     - 166.9
     - 153.9 and 205.0
   * - sf
     - 260.1
     - 196.2 and 276.7
     - 202.7
     - 150.4 and 205.1
   * - tt_hot
     - 253.0
     - 197.7 and 288.2
     - 190.2
     - 145.3 and 205.2
   * - ss_slow
     - 392.3
     - 224.8 and 284.7
     - 306.8
     - 155.4 and 202.1

.. list-table:: Timing line at 50% of the supply, slowest read of the two rows
   :header-rows: 1

   * - Corner
     - PGR side, time from WL, ps
     - PGR side, least one and zero fall, mV
     - PGL side, time from WL, ps
     - PGL side, least one and zero fall, mV
   * - tt
     - 348.3
     - 308.1 and 425.4
     - 273.0
     - 235.4 and 323.1
   * - ff
     - 280.3
     - 301.6 and 421.1
     - 222.3
     - 238.7 and 323.1
   * - ss
     - 455.0
     - 359.9 and 473.1
     - 351.2
     - 247.8 and 333.1
   * - fs
     - 315.7
     - 295.1 and 408.3
     - 250.6
     - 239.7 and 323.2
   * - sf
     - 393.3
     - 320.2 and 439.6
     - 306.9
     - 224.5 and 315.6
   * - tt_hot
     - 384.5
     - 325.4 and 460.9
     - 287.9
     - 220.9 and 320.1
   * - ss_slow
     - 593.1
     - 354.9 and 457.9
     - 461.2
     - 266.6 and 336.2

At 70% the one's data line has fallen 197 mV at tt against the estimate's
170 mV, and at 50% 308 mV against 290 mV. The estimate holds to about 16%,
short on the side of less fall, since the timing cell's current falls as
its line falls further than the data line.

The PGR side fires 38 ps to 86 ps later than the PGL side and leaves the one
read 1.28 to 1.45 times the fall, the ratio of the two sides moving by 13%
over the corners, as the plan review's finding 26 expected of the current
ratio. At a 70% trip the PGR side holds the one's least fall to 195.9 mV to
198.0 mV at the six corners of 1.2 V, where the PGL side spans 145.3 mV to
153.9 mV. At ss_slow the PGR side gives 224.8 mV, 14% above tt, and the PGL
side 155.4 mV. The PGR side's error at ss_slow lies towards more
differential and a later sense enable. Its cause is not checked. One
candidate is that the timing line falls about twice as far as the data
line, so that at the lower supply the timing cell's current drops more on
the way.

Both sides give at least 145 mV of the one's fall at 70%, against 86.9 mV,
six times the upper bound of the larger offset sigma (Sense amplifier,
section Upper bound of the offset), and both fire inside the timing line's
share, which ends 0.8 ns after the word line (Budget, section Access
budget). A threshold inverter tripping near 70% of the supply on the PGR
side therefore meets the margin with more than twice the differential it
needs at every corner, and the share with about 0.4 ns to spare.

Each of the study's dummy lines carries a bench precharge of three 0.8 um
PMOS and no inverter. The clock's rising edge kicks the column's lines above the
supply through the precharge gates, to 1.28 V at tt,
since the column has less capacitance than a data column. The drawn column's precharge-equaliser
will kick its lines the same way. The study ran on the trial tile at the
corners' supplies only. The crossings, the drawn column, its inverter and
the timing bench are still to come.

First timing bench
==================

``benches/studies/dummy_timing.sp`` is a first timing bench on the drawn
cells, run outside CI through ``signoff/dummy_timing.toml``, which adds it
to the signed-off library's configuration. It holds two data columns of 16
extracted ``bitcell_asym`` cells, each with its precharge-equaliser, write
driver and sense amplifier, one storing a one and the other a zero in rows 0
and 15, beside ``array_dummy`` and ``dummy_column`` on the same word lines.
Word lines 0 and 15 rise in turn from bench sources. It prints the time from
the word line at 50% to TRIGGER at 50%, the nets of both values at that
moment, and the one's data line's fall rate over the timing line's for their
first 50 mV. The cells read through the same devices, so that ratio equals
the ratio of their read currents but for the fixed ratio of the two lines'
capacitances. The data columns carry no tile wiring and DB only one
amplifier's reference half, so the data lines fall faster than in the tile.
The runs were made on commit 9613be2 with the bench then uncommitted.

.. list-table:: First timing bench, the drawn dummy column
   :header-rows: 1

   * - Corner
     - WL to TRIGGER, ns
     - Least net of a zero and a one, mV
     - Fall-rate ratio
   * - tt
     - 0.506
     - 719.2 and 753.5
     - 0.823
   * - ff
     - 0.399
     - 686.1 and 729.9
     - 0.823
   * - ss
     - 0.677
     - 752.5 and 778.2
     - 0.822
   * - fs
     - 0.486
     - 750.0 and 796.9
     - 0.824
   * - sf
     - 0.538
     - 681.3 and 708.9
     - 0.823
   * - tt_hot
     - 0.541
     - 724.5 and 733.8
     - 0.818
   * - ss_slow
     - 0.884
     - 672.1 and 703.8
     - 0.812

The fall-rate ratio holds to 1.5% over the corners, as a timing cell that
reads through PGR and PDR should. D, which no cell pulls down, fell too,
from the supply to 1.083 V at tt and to 0.969 V at ss_slow by TRIGGER,
while DB fell to 0.410 V and 0.341 V. The bench does not show the path.
One candidate, not checked, is the sense amplifiers' common source T,
which floats while SE is low and couples DB's fall into D through the
reference pair's gates. The nets above count D as it stood. But TRIGGER comes 0.884 ns after the word
line at ss_slow, past the 0.8 ns at which the timing line's share ends, and
the nets are nearly eight times the 86.9 mV that the margin asks. The timing line
falls too slowly through the inverter's threshold: in a run with the PMOS
widened to 4 um it reached 70% of the supply 0.43 ns after the word line and
50% after 0.70 ns at ss_slow, and TRIGGER, which drives 95 um of Metal3 down
the cell, rose through half the supply 0.13 ns after that. Widening the
inverter's PMOS to 2 um or 4 um, over an NMOS of 0.3 um, moved TRIGGER at
ss_slow only to 0.822 ns and 0.828 ns, in runs of those sizes that were not
committed. At ss_slow and 1.08 V no CMOS inverter trips much above the supply less the
PMOS threshold, so an earlier threshold alone cannot help much. Scratch
runs of the bench at ss_slow on commit 013d399, whose decks were edited by
hand and not kept, tried the other ways, with the drawn inverter.

.. list-table:: Scratch variants of the first bench at ss_slow
   :header-rows: 1

   * - Variant
     - WL to TRIGGER, ns
     - Least net, mV
   * - Drawn, one timing cell on the row's word line
     - 0.884
     - 672.1
   * - A second timing column of 16 cores on the same line, one more cell
       firing
     - 0.806
     - 619.9
   * - One and two more timing cells on word line 0, k = 2 and 3, without
       a second column's load
     - 0.529 and 0.404
     - 421.1 and 325.6
   * - Three more, k = 4
     - 0.339
     - 274.1
   * - A three-stage detector of kit devices off the timing line, its first
       stage 2.0 / 0.3 um
     - 0.990
     - 778.8, the one's only

A second column doubles the line's load with its current and gains little.
Cells that fire together on one line without a column's load each, which is
what a replica word line raised in every read gives, bring TRIGGER well
inside the share with several times the needed net. The next step is
therefore k timing cells on a replica word line in the spare column of the
slot, with k and the line's load chosen in the tile's loads, and the bench
stays a study until then. Its rows are not in ``signoff/sram.toml``.

What is left
============

* The tile's placing of the periphery cell in its slot, and the routes of
  TRIGGER to the control slot and of SE back from it.
* A timing line that reaches the threshold within the share at ss_slow, as
  the first timing bench shows it does not yet.
* ``benches/timing.sp`` in CI with its rows at every corner, the run at the
  crossings, and the copy with the timing cells on the PGL side.
