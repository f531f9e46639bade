=========
Bit cells
=========

Capsa draws two 6T bit cells with one generator. ``bitcell_sym`` is the
symmetric reference cell. ``bitcell_asym`` is the asymmetric cell of the SRAM
tile, weakened on the devices that leak when it stores a zero. Both are drawn
under the kit's ordinary logic rules, without any SRAM rule relaxation.

Design
======

The core is a thin cell. Its NWell runs in a column down the middle, so an
array stacks cores in columns and a tap strap between rows ties both wells.
From left to right the core holds three strips of devices.

.. list-table:: Strips of the core, bottom to top
   :header-rows: 1

   * - Strip
     - Contents
   * - Left NMOS strip
     - VSS, PDL, Q, PGL, BL
   * - PMOS strip in the NWell column
     - Q, PUL, VDD, PUR, QB
   * - Right NMOS strip
     - BLB, PGR, QB, PDR, VSS

Every strip is a column of one-finger MosArrays turned by 90 degrees, so the
gates run across the cell. PDL and PUL share the gate line of QB, and PDR and
PUR share the gate line of Q. Each gate line ends in a poly contact in the gap
on the far side of the PMOS strip, where the Metal1 of that node picks it up.
The two access gates end in poly contacts at the left and right edges of the
cell.

The devices are named by their place. PUL and PUR pull up Q and QB, PDL and
PDR pull them down, and PGL and PGR pass BL to Q and BLB to QB. The cell stores
a zero when Q is low. In that state PUL, PDR and PGL are off with the full
supply across them, so they carry the zero-state leakage. ``bitcell_asym``
lengthens PUL and narrows PDR to cut that leakage, and lengthens PGR to keep
the read SNM with a one stored. It doesn't lengthen an NMOS to cut leakage,
because the kit's lv NMOS leaks more at longer gate length.

.. list-table:: Metal layers of the core
   :header-rows: 1

   * - Layer
     - Carries
   * - Metal1
     - Cell nodes and contact pads
   * - Metal2
     - BL, VDD and BLB down the cell, and via pads at the edges
   * - Metal3
     - WL across the cell, and VSS rails at the top and bottom edges
   * - Metal4
     - A VSS strap down the left edge that joins both rails

The signed-off cell is the core with one tap strap above it, so that each cell
can be signed off on its own. The strap holds substrate ties under both NMOS
strips and a well tie in the NWell column. The tile will place the same core.

Ports
=====

The SPICE subcircuit takes its ports in the order BL, BLB, WL, VDD, VSS.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Where
   * - BL
     - Metal2
     - inout
     - Down the cell, near the left edge
   * - BLB
     - Metal2
     - inout
     - Down the cell, near the right edge
   * - WL
     - Metal3
     - input
     - Across the cell. It steps between the heights of the two access gates,
       so an array mirrors every other column. Mirrored neighbours also share
       their merged edge pads.
   * - VDD
     - Metal2
     - inout, power
     - Down the middle of the cell
   * - VSS
     - Metal3
     - inout, ground
     - Rails at the top and bottom edges, joined by a Metal4 strap down the
       left edge

WL is labelled on both of its Metal3 segments, and VSS on the bottom rail and
on the strap's rail. The LEF lists each piece as a port of its pin.

Sizes
=====

The generators read every size from the sizing table in
``capsa/cells/table.toml``, which the sizing study writes (Sizing study).
bitcell_sym is the frozen reference, the smallest symmetric cell that meets
the stability rows. bitcell_asym keeps its PDL, PUR and PGL, and has the
final sizes that the study chose.

.. list-table:: Device sizes, drawn W / L in um
   :header-rows: 1

   * - Device
     - Type
     - bitcell_sym
     - bitcell_asym
   * - PUL
     - sg13_lv_pmos
     - 0.15 / 0.13
     - 0.15 / 1
   * - PUR
     - sg13_lv_pmos
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PDL
     - sg13_lv_nmos
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PDR
     - sg13_lv_nmos
     - 0.15 / 0.13
     - 0.18 / 0.13
   * - PGL
     - sg13_lv_nmos
     - 0.15 / 0.13
     - 0.15 / 0.13
   * - PGR
     - sg13_lv_nmos
     - 0.15 / 0.13
     - 0.15 / 0.35

Wired cores
===========

The dummy column needs cores that hold a fixed value from power-up and are
never written (Dummy column). ``BitcellCore`` with ``wired`` set to ``zero``
or ``one`` adds one Via1 from the PMOS strip's contact of QB or of Q up to
the VDD line on Metal2. The core then holds QB or Q at VDD, its pull-down on
the other side stays on, and it reads its value through the same access
device and pull-down as a data cell. A zero reads through PGL and PDL onto
BL, a one through PGR and PDR onto BLB. Tying the low node to VSS instead
would leave the pull-down out of the read path and make the dummy cell read
faster than the data cells that it stands for.

.. list-table:: Wired cells, each the core with its tap strap
   :header-rows: 1

   * - Cell
     - Holds
     - Node tied to VDD
     - Reads through
   * - bitcell_asym_zero
     - zero
     - QB
     - PGL and PDL, onto BL
   * - bitcell_asym_one
     - one
     - Q
     - PGR and PDR, onto BLB

Both cells keep the pitch and the ports of ``bitcell_asym`` and pass DRC,
LVS, extraction and LEF in ``signoff run signoff/sram.toml``. The tied node
disappears from the SPICE view, so PUR, or PUL, has VDD on its drain and
source and stands as a capacitor on the gate node.

Sign-off results
================

The figures come from ``signoff run signoff/sram.toml`` (signoff 1.6c) in
``make test`` on the final sizes, and from ``scripts/area_check.py`` on the
report of that run. The rows of the specification that judge these cells are
in the Leakage bench and Stability benches guides.

.. list-table:: Sign-off of the bit cells
   :header-rows: 1

   * - Check
     - bitcell_sym
     - bitcell_asym
   * - DRC, the kit's KLayout deck without antenna and density rules
     - pass
     - pass
   * - LVS, Magic and Netgen
     - pass
     - pass
   * - Extraction with RC parasitics
     - pass, 4.03 fF of wiring
     - pass, 3.97 fF of wiring
   * - LEF abstract
     - pass
     - pass
   * - Drawn box, signoff's area_um2
     - 3.13 x 2.50 um, 7.825 um2
     - 3.13 x 3.37 um, 10.548 um2
   * - Area hand check against the drawn box
     - agrees
     - agrees

The drawn box holds the core, the strap and the NWell that the rules push past
both. The core's pitch is what an array steps, so it is the area that counts
in a tile.

.. list-table:: Core pitch
   :header-rows: 1

   * - Cell
     - Pitch, um
     - Area, um2
   * - bitcell_sym
     - 3.13 x 1.65
     - 5.16
   * - bitcell_asym
     - 3.13 x 2.52
     - 7.89

The goal cell_area_ratio, which signoff computes from the drawn boxes, is
1.348. On the core pitch the ratio is 1.527, because the long PUL and PGR
stretch the asymmetric core while the strap is the same for both.

Regenerating the cells
======================

Run ``make`` to build the GDS, SPICE and LEF views of both cells into
``build/``. Make calls ``python -m capsa.build CELL --out build``, which writes
each drawn cell to its own GDS file under ``build/gds/cells/``, lists those
files in ``build/gds/CELL.parts``, and writes the SPICE and LEF views under
``build/spice/`` and ``build/lef/``. The merge step then joins the parts into
``build/gds/bitcell_sym.gds`` and ``build/gds/bitcell_asym.gds``.

You change a size only in the sizing table, and the sizing study is what
writes it. The table gives each of the six devices of each cell a kit device,
a width and a length. A missing or garbled table, a missing device or a value
of the wrong type stops the build with an error, never a default. The layout
follows the table without hand edits, and the generator stops with a named
rule when a size can't be drawn in this topology. Never edit a generated GDS, SPICE or LEF view.

After a change of sizes, run ``make views`` to copy the fresh SPICE and LEF
views into ``views/``, and then ``make test``. Signoff compares the committed
views with the fresh build and fails when they differ.
