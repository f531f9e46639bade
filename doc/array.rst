==============
Bit-cell array
==============

The array generator ``BitcellArray`` in ``capsa/cells/array.py`` tiles one
bit-cell core into rows and columns with tap straps and a VDD bus. The tile
will place it. ``array16``, 16 rows by 17 columns of the asymmetric core,
is the array of the read bench below: 16 data columns and one column of data
cores where the dummy column stands. The tile's floor plan draws 18 columns,
the last two wired as the dummy column's cores (section The dummy column's
cores).

Design
======

Each core is the 6T core of the Bit cells guide. The array steps it at the
core pitch without gaps.

.. list-table:: What the generator places
   :header-rows: 1

   * - Part
     - Where
   * - Cores
     - Row r, column c. Odd columns are mirrored about their left edge, so
       neighbours share their edge pads and each word line meets the next
       column's at the same height.
   * - Tap straps
     - One row of straps below the first row of cores and one above every
       group of ``rows_per_strap`` rows. The strap is the one of the
       signed-off bit cells, with substrate ties under both NMOS strips and
       a well tie in the NWell column.
   * - VDD bus
     - A Metal3 bus above the top strap, a wide-line space (M3.e) clear of
       the strap's VSS, joined to every column's Metal2 VDD line by a Via2.

The word lines run across each row on Metal3. VSS runs across every core's
top and bottom edge and every strap on Metal3, and down each column on a
Metal4 strap, so VSS is one mesh. BL, BLB and VDD run down each column on
Metal2.

Abutment
--------

Three things of the core and strap were mended so that cores and straps
abut in every orientation the array uses.

.. list-table:: Mends for abutment
   :header-rows: 1

   * - Fault when tiled
     - Mend
   * - The strap's pSD stopped 75 nm short of each side, which left a pSD
       gap under pSD.b at every column junction.
     - The strap carries the pSD of its substrate ties out to both sides,
       where it merges with the neighbour's.
   * - The strap's VSS edge pads ended 80 nm below its top, under M2.b from
       the VSS pad of the core above.
     - The edge pads span the whole strap and merge with the cores' pads
       above and below.
   * - Merged edge pads are wider than 0.39 um and run over 1 um, so the
       bit line 210 nm away broke M2.e.
     - The bit line sits M2.e (240 nm) right of the edge pads. The core's
       width did not change.
   * - Each column's VDD line was its own net.
     - The VDD bus joins them.

Parameters
==========

.. list-table:: Parameters of BitcellArray
   :header-rows: 1

   * - Parameter
     - Type
     - Meaning
   * - ``name``
     - str
     - Cell name
   * - ``core``
     - BitcellCore
     - The core that every position holds
   * - ``rows``, ``columns``
     - int
     - Whole numbers of at least 1
   * - ``rows_per_strap``
     - int, default 2
     - Rows between straps. Every NMOS must lie within LU.b (20 um) of a
       substrate tie, or the generator stops with that rule.
   * - ``bus_width``
     - float, default 0.6 um
     - Width of the VDD bus, at least M3.a
   * - ``wired``
     - tuple of str, one per column, default none
     - ``zero`` or ``one`` draws that column's cores wired to hold the value
       (Bit cells, section Wired cores), and an empty entry draws data cores

A count that is not a whole number of at least 1 stops the generator with an
error that names it, and so does a ``wired`` whose length is not the column
count.

The dummy column's cores
------------------------

``array_dummy`` is the array of the dummy column's cores, 16 rows of two
columns. Column 0 holds reference cores wired to a zero, whose BL is the
reference line DB and whose BLB is D. Column 1 holds timing cores wired to a
one, whose BLB is the timing line (Dummy column). It has the array's ports,
pitch and straps, and it passes DRC, LVS and C-only extraction in
``signoff run signoff/sram.toml``. The tile's floor plan draws its array
with the same two wired columns after the 16 data columns (The sram16
tile, section Floor plan), so the word lines run on into them.

Ports
=====

The SPICE subcircuit takes the bit-line pairs column by column, then the word
lines row by row, then the supplies. For array16 that is ``BL[0] BLB[0] ...
BL[16] BLB[16] WL[0] ... WL[15] VDD VSS``. The SPICE view holds the core's
subcircuit and one instance of it per position, named
``Xrow{r}_column{c}``, so you can reach a cell's nodes as
``xarray.xrow3_column5.q``.

.. list-table:: Ports of the array
   :header-rows: 1

   * - Port
     - Layer
     - Where it is labelled
   * - BL[c], BLB[c]
     - Metal2
     - At the bottom edge, across the bottom strap. In an odd column BL
       lies on the right.
   * - WL[r]
     - Metal3
     - At the left edge, on the left segment of column 0
   * - VDD
     - Metal3
     - The bus along the top edge
   * - VSS
     - Metal3
     - Across the bottom strap

The array has no LEF view. The tile that places it has one.

Sign-off results
================

``signoff run signoff/sram.toml`` signs off array16 with DRC, LVS and
extraction on C-only parasitics, and runs its read bench. The figures come
from the ``make test`` run of ``.ci/run`` of commit 334d48e on a clean clone,
pinned to two cores.

.. list-table:: Sign-off of array16
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck without antenna and density rules
     - pass
   * - LVS, Magic and Netgen
     - pass, 1632 devices
   * - Extraction with C-only parasitics
     - pass
   * - Drawn box, signoff's area_um2
     - 53.21 x 45.885 um, 2441.5 um2

The drawn box reaches 135 nm below the bottom strap, where the well tie's
NWell passes the strap's edge.

Read bench
==========

The bench ``arrayread`` (``benches/array_read.sp``) precharges every bit line
through a kit PMOS of 1 um width, releases the precharge, raises word line 0
with 50 ps edges, precharges again, and raises word line 15. Even columns
store a zero and odd columns a one. The bench prints, for each read, the time
from the word line at 50% to 100 mV of fall on the line that the stored value
discharges: BL for a zero in columns 0 and 16, BLB for a one in columns 1
and 15. Each fall is counted from the line's own level just before its read,
because releasing the precharge kicks the lines above the supply through the
PMOS overlap. A line that sits more than 5 mV below the supply before its read
voids the run. The bench sets ``.option klu``.

``scripts/array_read_deck.py`` writes the deck from the array's size. After a
change of the array, run it and commit both.

.. list-table:: Bit-line delay to 100 mV, worst of rows 0 and 15 (ps)
   :header-rows: 1

   * - Corner
     - Zero, delay0_ps
     - One, delay1_ps
   * - tt
     - 47.9
     - 60.6
   * - ff
     - 39.7
     - 49.5
   * - ss
     - 60.2
     - 77.5
   * - fs
     - 43.7
     - 54.8
   * - sf
     - 53.9
     - 68.4
   * - tt_hot
     - 49.3
     - 65.5
   * - ss_slow
     - 81.5
     - 104.1

The rows array_bitline_delay0 and array_bitline_delay1 hold each figure to
300 ps at every corner, the share of the 2.5 ns read access that the Budget
guide gives the bit line. The one is slower, because PGR is 0.35 um long.

Bit-line delay against a hand calculation
=========================================

``scripts/bitline_hand_check.py`` works array_bitline_delay0 out by hand and
compares it with signoff's figure. ``make signoff`` runs it at tt after
``signoff run``, on the values, the extracted netlists and the read bench.

.. code-block:: console

   python scripts/bitline_hand_check.py build/signoff/sram/spec/values.csv build/signoff/sram/netlists benches/array_read.sp

The hand delay is the time the cell's read current needs to take 100 mV off
the bit line, plus a quarter of the word line's edge.

.. code-block:: text

   t = C_BL x 0.1 V / I_read + edge / 4

The access device conducts little below half swing, and its current grows
about linearly to the full read current over the second half of the edge.
That ramp lags a step of full current at the 50% point by a quarter of the
edge, 12.5 ps for the bench's 50 ps.

.. list-table:: Terms of the hand delay
   :header-rows: 1

   * - Term
     - Where the check takes it from
   * - C_BL
     - The heavier of the lines that the bench's zero reads time, BL[0] and
       BL[16]. Each line adds every extracted capacitor from the line to
       another net, counting the pieces NET__name of an RC netlist, and the
       junction and gate overlap of each access device's drain at a reverse
       bias of VDD. It adds the precharge PMOS of the bench at zero bias,
       with the kit's default diffusion for a schematic device. The juncap
       and overlap parameters come from the kit's lv MOS cards at the corner.
   * - I_read
     - One .op of the extracted bitcell_asym at the corner, with WL, BL and
       BLB at VDD and Q started at 0. It is the current drawn from BL. A Q
       above VDD/2 after the .op fails the check.
   * - edge
     - The rise time of the bench's word-line pulses

.. list-table:: Hand delay at tt, in the same run
   :header-rows: 1

   * - Term
     - Value
   * - Wiring C of BL[16]
     - 12.907 fF
   * - Device C
     - 2.384 fF
   * - Precharge C
     - 0.849 fF
   * - C_BL
     - 16.140 fF
   * - I_read
     - 47.79 uA
   * - C_BL x 0.1 V / I_read
     - 33.77 ps
   * - Edge term
     - 12.50 ps
   * - Hand delay
     - 46.27 ps
   * - Signoff's array_bitline_delay0
     - 47.94 ps
   * - Ratio
     - 1.036

The check passes when signoff's figure is 0.95 to 1.2 times the hand delay.
Over the seven corners the ratio ran from 0.99 at ff to 1.08 at ss. What the
hand delay leaves out mostly slows the bench's read, such as the word line's
kick on the bit line through their coupling and the read current's fall as
the line drops, so the band reaches further above the tt ratio than below it.
At tt the wrong answers lie outside the band. The one read's hand delay on
BLB gives 0.87, delay1 in place of delay0 gives 1.31, and the edge term left
out gives 1.43. A factor of 2 gives 0.52 or 2.08.

The check fails with one line on stderr when the values file, a netlist or
the deck is missing or can't be read, when the figure or a line is missing,
when a value is not finite and positive, or when ngspice fails. It runs
ngspice in ``build/proof/bitline``. You choose another corner with
``--corner`` and another run folder with ``--folder``.
