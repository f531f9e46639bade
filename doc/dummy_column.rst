=======================
Dummy column (planned)
=======================

The dummy column times the read and gives the sense amplifiers their
reference. It is not drawn yet. This guide sets out the design that the
cell will draw and the study on the trial tile that chose it, so that you
can check the choices before the cell lands. The cell, its timing bench and
its rows stand in signoff/pending under capsa:cell:dummy_column.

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
into ``benches/studies``, on the trial tile ``sram16_trial``, whose dummy
column is the array's last column with a bench precharge and no other load.
In ``timing_line_slow.sp`` the column's cells of rows 0 and 15 store a one,
so its BLB falls through PGR and PDR as the planned timing line would. In
``timing_line_fast.sp`` they store a zero, so its BL falls through the
minimum-length PGL, as a timing cell on the faster side would. Each deck
reads rows 0 and 15 in turn and prints the time from the word line at 50%
to the line's fall to 70% and to 50% of the supply, and the fall of the
first and last data columns of each value at that time. The study ran each
deck at every corner through ``signoff sim`` on the C-only extraction, on
the tree of commit b1d0fb3 with the script as then uncommitted.

.. list-table:: Timing line at 70% of the supply, slowest read of the two rows
   :header-rows: 1

   * - Corner
     - PGR side, time from WL, ps
     - PGR side, least one and zero fall, mV
     - PGL side, time from WL, ps
     - PGL side, least one and zero fall, mV
   * - tt
     - 219.9
     - 188.0 and 262.2
     - 179.4
     - 150.7 and 203.9
   * - ff
     - 175.6
     - 186.9 and 257.2
     - 145.1
     - 152.3 and 203.7
   * - ss
     - 287.9
     - 178.3 and 252.6
     - 231.7
     - 147.8 and 203.9
   * - fs
     - 199.6
     - 188.6 and 258.5
     - 164.9
     - 152.9 and 203.7
   * - sf
     - 247.9
     - 187.1 and 263.5
     - 200.9
     - 149.6 and 204.1
   * - tt_hot
     - 241.4
     - 188.9 and 274.9
     - 188.2
     - 144.4 and 203.9
   * - ss_slow
     - 372.0
     - 210.6 and 267.6
     - 303.5
     - 152.8 and 199.3

.. list-table:: Timing line at 50% of the supply, slowest read of the two rows
   :header-rows: 1

   * - Corner
     - PGR side, time from WL, ps
     - PGR side, least one and zero fall, mV
     - PGL side, time from WL, ps
     - PGL side, least one and zero fall, mV
   * - tt
     - 333.7
     - 284.8 and 397.4
     - 271.0
     - 234.4 and 321.9
   * - ff
     - 268.6
     - 289.7 and 403.9
     - 220.9
     - 237.8 and 321.9
   * - ss
     - 436.5
     - 343.3 and 451.3
     - 348.8
     - 245.5 and 330.6
   * - fs
     - 302.4
     - 282.3 and 392.8
     - 248.6
     - 238.7 and 321.8
   * - sf
     - 377.2
     - 301.7 and 416.5
     - 305.0
     - 224.7 and 316.0
   * - tt_hot
     - 368.9
     - 307.1 and 437.2
     - 285.8
     - 221.3 and 320.7
   * - ss_slow
     - 566.5
     - 338.3 and 434.6
     - 457.7
     - 264.6 and 334.0

At 70% the one's data line has fallen 188 mV at tt against the estimate's
170 mV, and at 50% 285 mV against 290 mV. The estimate holds to about 10%.

The PGR side fires 30 ps to 69 ps later than the PGL side and leaves the one
read 1.21 to 1.38 times the fall, the ratio of the two sides moving by 14%
over the corners, as the plan review's finding 26 expected of the current
ratio. The one's least fall at 70% on the PGR side spans 178 mV to 211 mV,
and on the PGL side 144 mV to 153 mV, so in this study the PGL side holds
the one's fall the tighter. The study does not show why. One candidate,
not checked, is that the timing line falls about twice as far as the data
line, so that at ss_slow the timing cell's current drops more on the way and
the line fires later. On the PGR side the spread lies towards more
differential and a later sense enable, above the tt figure at every corner
but ss, where it is 5% below.

Both sides give at least 144 mV of the one's fall at 70%, against 86.9 mV,
six times the upper bound of the larger offset sigma (Sense amplifier,
section Upper bound of the offset), and both fire inside the timing line's
share, which ends 0.8 ns after the word line (Budget, section Access
budget). A threshold inverter tripping near 70% of the supply on the PGR
side therefore meets the margin with about twice the differential it needs
at every corner, and the share with more than 0.4 ns to spare.

The study's dummy column carries a bench precharge of three 0.8 um PMOS and
no inverter. The clock's rising edge kicks the column's lines above the
supply through the precharge gates, to 1.277 V at tt, since the column has
less capacitance than a data column. The drawn column's precharge-equaliser
will kick its lines the same way. The study ran on the trial tile at the
corners' supplies only. The crossings, the drawn column, its inverter and
the timing bench are still to come.

What is left
============

* The dummy column cell with ``array_dummy`` placed on the word lines, its
  precharge-equalisers, the threshold inverter and the D, DB and timing
  lines, drawn to its slot, signed off in DRC, LVS, extraction and LEF.
* The array or the floor plan changed so that the reference column and the
  timing column both sit on the word lines.
* ``benches/timing.sp`` with its rows at every corner, the run at the
  crossings, and the copy with the timing cells on the PGL side.
