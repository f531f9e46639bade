=====================
Precharge-equaliser
=====================

The precharge-equaliser ``Precharge`` in ``capsa/cells/precharge.py`` sits
under each column of the array and holds BL and BLB at VDD while PCHB is low.
The control cell drives PCHB low while CLK is low, so the bit lines are
restored between accesses and in standby.

Schematic
=========

.. list-table:: Devices, all sg13_lv_pmos of 0.8 / 0.13 um with the bulk on VDD
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Role
   * - XPUBL
     - BL
     - PCHB
     - VDD
     - Pulls BL up
   * - XEQ
     - BL
     - PCHB
     - BLB
     - Equalises the two lines
   * - XPUBLB
     - BLB
     - PCHB
     - VDD
     - Pulls BLB up

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - BL, BLB
     - Metal2, from the bottom edge to the top edge at the core's bit-line
       positions
     - Bit lines, which run on into the array above and the write driver
       below
   * - PCHB
     - Metal1, across the full width
     - Active-low precharge, shared by every column
   * - VDD
     - Metal1 rail across the full width at the bottom edge
     - Supply, with the well tie

Sizing
======

The precharge has its hardest case after a write, which leaves one bit line
at VSS, and must restore both lines within its share of CLK low, 1.0 ns at
ss_slow (Budget, section Cycle budget). A read moves a line by a few hundred
millivolts only.

.. list-table:: Hand estimate of one bit line's load
   :header-rows: 1

   * - Part
     - fF
     - From
   * - 16 cells and their wire
     - 16.1
     - The bit-line hand check of array16 at tt (Bit-cell array)
   * - Sense amplifier input gate
     - 20.3
     - The bit-line input pair, 4 um by 0.4 um, at the 12.7 fF/um2 of the
       decap run (Primitives, section DecapArray)
   * - Drains of two precharge devices and the write driver
     - 1.5
     - About 0.5 fF for each junction
   * - Metal2 through the periphery
     - 0.5
     -
   * - In all
     - 38.4
     -

``scripts/precharge_estimate.py`` runs ngspice on one pull-up of
0.8 / 0.13 um at ss_slow and takes its current with the drain at VSS, at half
the supply and at 5% below it: 96.4, 80.2 and 15.2 uA. The line reaches half
the supply in 0.235 ns at the mean of the first two currents, then closes the
last 45% on the linear tail, with the resistance of the last current, in
0.314 ns, 0.549 ns in all. That leaves 0.45 ns of the 1.0 ns share, which
covers the equaliser's share of the work. The sense amplifier's input pair,
the largest load after the cells, was 2 um wide per half when the pull-up
was sized and is 4 um now (Sense amplifier). The pull-ups alone set that time, and the equaliser of
the same size pulls the two lines together while they rise. All three
devices are one row of one size, so they share their diffusion.

Layout
======

The three devices are one MosArray row of three fingers on one diffusion,
with the columns VDD, BL, BLB and VDD from left to right. The gates rise into
a contacted poly bar under the full-width PCHB line. A Metal2 jog joins the BL
column and the BLB column to their bit lines, and the VDD columns run down in
Metal1 to the rail. One NWell band spans the width from the rail up past the
row, so it joins the neighbouring columns' wells.

The cell abuts the array's bottom tap strap. Its height keeps the PMOS pSD
pSD.b clear of the strap's substrate ties, its NWell NW.f clear of their
Activ, and the PCHB line M1.b clear of the strap's Metal1, counting the
strap's shapes from the shared edge. Odd columns place it mirrored, as the
array mirrors its cores.

.. image:: precharge.png

Results
=======

The cell passes drc, lvs, pex and lef in ``signoff run`` of ``make test``.

``benches/precharge.sp`` instantiates one column of 16 extracted asymmetric
cells with the precharge-equaliser, the write driver and the sense
amplifier's input pair as load. The write driver writes a zero into row 0,
which leaves BL at VSS. PCHB then falls, and the bench prints precharge_ns,
from PCHB at 50% until both lines are within 5% of the supply and within
10 mV of each other. The bench refuses to print a time when BL stood above
5% of the supply before precharge, so a write that failed can't pass as a
fast precharge. The row precharge_time holds it to the 1.0 ns share at every
corner.

.. include:: precharge_table.rst

At ss_slow the bench gives 0.513 ns against the hand estimate's 0.549 ns,
7% apart, and at tt 0.333 ns against 0.367 ns, 10% apart (signoff run
signoff/sram.toml of make test and ``scripts/precharge_estimate.py`` at each
corner). The bench loads the column with sample_matched_pair, the sense
amplifier's input pair as drawn.
