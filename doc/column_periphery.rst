=================
Column periphery
=================

The cells under each column of the array are drawn to one frame,
``ColumnFrame`` in ``capsa/cells/column.py``, so that they stack under the
array and beside each other. ``ColumnPair`` in ``capsa/cells/column_pair.py``
places two mirrored columns of cores with their periphery, to show that the
cells abut. Its sample ``sample_column_pair`` is signed off.

The frame
=========

.. list-table:: What every cell of the frame keeps
   :header-rows: 1

   * - Item
     - Where
   * - Width
     - The core's width, 3.13 um. Odd columns place the cell mirrored about
       its left edge, as the array places its cores.
   * - BL and BLB
     - Metal2 at the core's bit-line positions, 0.68 um and 2.45 um from
       the left edge, leaving the cell at the edges where the next cell
       continues them
   * - Side margin
     - Every shape but a rail, a well band, an implant band or a line across
       the column keeps at least half its layer's spacing rule clear of the
       left and right edges, so that a mirrored neighbour meets it at that
       spacing. The devices keep 155 nm, half of pSD.b.
   * - Supply rail at an edge
     - Metal1 across the full width with its tie strap inside and its NWell
       or pSD band across the full width, so that it joins the neighbours'

From the array down, a column holds the precharge-equaliser
(Precharge-equaliser), the sense stack of its column pair and the write
driver (Write driver).

Sense stack
===========

``SenseStack`` in ``capsa/cells/sense_stack.py`` holds the two sense
amplifiers of a mirrored column pair, 6.26 um wide and 79.93 um tall. The
upper amplifier reads the even column as drawn. The lower one is mirrored
about the pair's centre, so that its inputs fall on the odd column's bit
lines. Every bit line enters at the top edge and leaves at the bottom edge on
Metal2, and passes the amplifiers on Metal4, which they leave free. A via
stack from Metal2 to Metal4 joins the lines in a band above the upper
amplifier, in a band between the two and in a band under the lower one.

.. list-table:: Ports of the sense stack
   :header-rows: 1

   * - Port
     - Layer and edge
     - Use
   * - BL[0], BLB[0], BL[1], BLB[1]
     - Metal2 at the top and the bottom edge, at the columns' bit-line
       positions
     - Bit lines from the precharge-equaliser above to the write driver
       below
   * - DOUT[0], DOUT[1]
     - Metal4 at the bottom edge, 3.40 um and 2.86 um from the left edge
     - Read data of each column, which the tile carries on down past the
       write driver
   * - SE, D, DB
     - Metal3 lines across the full width, one of each per amplifier
     - Sense enable and the reference lines, which the tile joins
   * - VDD, VSS
     - Each amplifier's Metal1 rail and the bottom side of its ring
     - Supplies, which the tile's straps join

The two amplifiers' SE, D, DB, VDD and VSS lines stand at different heights
and are not joined inside the stack. The tile joins them. DOUT leaves each
amplifier 870 nm from the write driver's Metal4 strap positions, so the tile
can run it past the driver on Metal4.

The sample
==========

``sample_column_pair`` holds four rows of two mirrored columns of the
asymmetric core with their tap straps, a precharge-equaliser and a write
driver under each column.

.. list-table:: Ports of sample_column_pair
   :header-rows: 1

   * - Port
     - Use
   * - WL[0] to WL[3]
     - Word lines of the array
   * - DIN[0], DIN[1]
     - Write data of each column's register
   * - PCHB
     - Precharge, shared by both columns
   * - CLK, WEN
     - Clock and write enable, each one line across both columns
   * - VDD, VSS
     - Supplies

The precharge-equaliser's well joins the array's wells, while the write
driver's wells lie below its own VSS rail. The assembly therefore straps
each driver's VDD up to the precharge rail on Metal4, as the tile's supply
grid will.

.. image:: sample_column_pair.png

The sample passes drc, lvs, pex and lef in ``signoff run`` of ``make test``.
``tests/test_column_pair.py`` checks that each column's BL and BLB run
unbroken on Metal2 from the write driver's row through the
precharge-equaliser into the array's strap.

Where the write driver meets the precharge-equaliser, the driver's VSS rail,
0.36 um wide, and the precharge-equaliser's VDD rail, 0.78 um wide, run side
by side across the full width 0.22 um apart, the space that the kit's rule
M1.e asks for two Metal1 lines wider than 0.3 um. The wide-line spacing check
of ``make test`` judges that space on this sample and on every other merged
GDS (Sign-off, section Own checks after signoff), and the planted fault
write_driver_rail_close, which draws the rails 0.21 um apart, fails it.
