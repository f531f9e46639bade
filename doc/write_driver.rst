==============
Write driver
==============

``WriteDriver`` in ``capsa/cells/write_driver.py`` sits under each column of
the array and writes the column's bit from DIN. Its register captures DIN at
the rising CLK edge. While WEN is high, one NMOS stack pulls BL low for a zero
or BLB low for a one. The control cell raises WEN only while the registered
WE and CLK are both high, so the driver never pulls against the
precharge-equaliser, which is on only while CLK is low.

Schematic
=========

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Size (um)
   * - XREGISTER
     - Q, QB
     - CLK
     - DIN
     - The flip-flop (Flip-flop)
   * - XBLENABLE
     - BL
     - WEN
     - BLMID
     - NMOS 1.0 / 0.13
   * - XBLDATA
     - BLMID
     - QB
     - VSS
     - NMOS 1.0 / 0.13
   * - XBLBDATA
     - BLBMID
     - Q
     - VSS
     - NMOS 1.0 / 0.13
   * - XBLBENABLE
     - BLB
     - WEN
     - BLBMID
     - NMOS 1.0 / 0.13

The register's row names its outputs, clock and input in the drain, gate and
source columns. A zero in the register (Q low, QB high) turns on XBLDATA, so
BL falls and the cell's node Q is pulled low through its access device.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer and edge
     - Use
   * - BL, BLB
     - Metal2 at the top edge, at the core's bit-line positions
     - Bit lines from the precharge-equaliser or the sense amplifier above
   * - DIN
     - Metal2 at the bottom edge
     - Write data, captured at the rising CLK edge
   * - CLK
     - Metal3 line across the full width along the bottom edge
     - Clock, shared by every column
   * - WEN
     - Metal3 line across the full width above the register
     - Write enable from the control cell, shared by every column
   * - VDD
     - The register's two Metal1 rails
     - Supply
   * - VSS
     - The register's three Metal1 rails and the rail above the stacks
     - Ground, with the substrate ties

Sizing
======

The stack must pull a bit line of about 38 fF (Precharge-equaliser, section
Sizing) low within the write's 1.0 ns share of CLK high at ss_slow (Budget,
section Cycle budget), and hold it low against the cell's pull-up through
its access device. ``scripts/precharge_estimate.py --corner ss_slow`` runs
ngspice on the stack of two 1.0 / 0.13 um devices with both gates at the
supply. It draws 119.7 uA with its drain at the supply and 109.7 uA at half
of it, so it takes the line to half the supply in 0.181 ns. That leaves most
of the share to the register's delay from CLK and to the cell's own flip. The
four devices fit on one diffusion of three contact rows inside the column.

Layout
======

The register fills the lower part of the cell. Above it, Q and QB turn on
Metal3 towards their gates and drop on Metal2, and the WEN line crosses the
column. The four pull-down devices are one MosArray row of four fingers on
one diffusion: BL, WEN, BLMID, QB, VSS, Q, BLBMID, WEN, BLB, with the shared
VSS column on the column's centre line. All four gates are contacted below the
row on the WEN line's level. The VSS column rises to a substrate rail above
the row. The rail, 0.36 um wide, stops 0.22 um short of the top edge, because
the precharge-equaliser's well rail abuts that edge and is 0.78 um wide. The
kit's rule M1.e asks 0.22 um between Metal1 lines wider than 0.3 um that run
side by side for more than 1 um, where M1.b asks 0.18 um. The rail's tie
stays NW.f clear of the edge, so the precharge-equaliser's NWell can abut
it.

.. image:: write_driver.png

The cell is 3.13 um wide and 17.4 um tall, of which the register takes
14.0 um. The register's four stages and their rails set that height, which is
the first thing to win back when the tile's area is tuned.

Benches
=======

``benches/write.sp`` instantiates one column of 16 extracted asymmetric cells
with the precharge-equaliser, the write driver and the sense amplifier's input
pair as load. It writes a zero over a one into row 0, then a one over that
zero. DIN is set up before each rising CLK edge and changed 0.1 ns after it,
so a driver that read DIN live would write the wrong value and the cell would
not turn over. An earlier edge loads a one into the register, so that the
register turns over at the edge of each write. Each write time then holds the
register's delay from CLK to its output, whatever state the register took at
power-up. The bench prints flips, the number of the two writes that turned
the cell over, and write0_ns and write1_ns, each from the word line at 50%
until the pulled node passes half the supply. A write counts only when the
cell held the other value before it, so a first write that failed leaves
nothing for the second to turn over. The rows write_flips,
write_time0 and write_time1 hold flips to 2 and each time to the 1.0 ns
share at every corner.

Without the loading edge the register powered up holding a zero at tt and a
one at tt_hot, so the first write at tt_hot skipped the register's delay and
read 0.176 ns against 0.320 ns with it (``signoff sim`` of the write bench at
both corners, run while the sense amplifier's input pair was 2 um wide per
half).

.. include:: write_table.rst

``tests/test_periphery_benches.py`` runs the measurement parts of both decks
on stand-in waveforms with known crossings. It checks each time to within
two time steps, that the two write times are not swapped, that the precharge
time follows the later line in either order, and that a node or a line just
past each threshold of the decks is refused.
