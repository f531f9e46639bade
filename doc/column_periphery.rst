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
(Precharge-equaliser) and the write driver (Write driver). The sense
amplifier will sit between them once it is built, with BL and BLB running
through it.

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
