===========================
The sram16 tile (planned)
===========================

Nothing of this tile is built yet. Only its two bit cells exist. This guide
describes the tile as the section The tile of Capsa architecture lays it out,
with the port table and the write path corrected by Second review of the plan.
No figure of the tile has been measured, and none is given here beyond the rows
of the specification.

Design
======

The tile ``sram16`` holds 16 rows of 16 asymmetric bit cells and one dummy
column. Around the array it has a NAND row decoder, and for each column a
precharge-equaliser, a write driver and a sense amplifier. The self-timed read
control, a latch for WE and DIN, and local decap complete it. Tap straps
between the cell rows tie the substrate and the wells, and each sense
amplifier sits in its own guard ring.

The read is timed by the dummy column. Each dummy cell has the same devices as
a data cell and is wired to store the value whose read is faster, so the
dummy column holds its value from power-up and is never written. Its timing
bit line is loaded like a data bit line and drives only the sense-enable
threshold inverter. Sensing is therefore timed by a column that tracks the
data columns.

Each sense amplifier compares BL against BLB and, with reversed connection, a
dummy reference pair. The reference pair is weighted against the bit-line
pair so that each stored value leaves a differential at sense enable of at
least six offset sigmas of the amplifier. With equal weights one of the two
values would cancel to zero input. The reference lines have their own dummy
cells, enough to drive the sixteen amplifier inputs.

Ports
=====

.. list-table:: Ports of sram16
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - The rising edge starts an access. The bit lines are precharged while
       CLK is low.
   * - ADDR[3:0]
     - input
     - Row address, held from setup before the rising CLK edge until CLK
       falls.
   * - WE
     - input
     - Latched at the rising CLK edge. A latched high writes, a latched low
       reads. Setup and hold times will be stated once the latch is drawn.
   * - DIN[15:0]
     - input
     - Write data, latched at the rising CLK edge with WE. Setup and hold
       times will be stated once the latch is drawn.
   * - DOUT[15:0]
     - output
     - Read data, held until the next read completes. A write never changes
       it.
   * - VDD, VSS
     - supply
     - 1.2 V nominal

The write driver, sense enable and DOUT capture all take the latched WE and
DIN, never the live inputs. You may change WE and DIN once the hold time has
passed, even while the word line of the current access is still high.

Read
====

1. While CLK is low, the precharge-equalisers hold every bit line and the
   dummy bit lines at VDD.
2. Set ADDR before the rising edge and hold it until CLK falls. Hold WE low
   over its setup and hold window.
3. When CLK rises, the latch takes WE and DIN, precharge is released and the
   addressed word line rises.
4. The dummy cell of that row pulls the timing bit line down. When it crosses
   the threshold of the sense-enable inverter, sense enable rises.
5. Each sense amplifier resolves, its output is captured in DOUT, and the word
   line falls.
6. Precharge resumes when CLK falls. DOUT keeps the data until the next read
   completes.

Write
=====

1. Set ADDR, DIN and WE high before the rising edge, and hold them over the
   setup and hold window. Hold ADDR until CLK falls.
2. When CLK rises, the latch takes WE and DIN, precharge is released and the
   addressed word line rises.
3. The write driver of each column pulls BL or BLB low from the latched DIN
   while the word line is high.
4. The word line also selects the dummy cell of that row, so the timing bit
   line falls as in a read. The latched WE blocks sense enable and DOUT
   capture, so DOUT keeps the data of the last read.
5. Precharge resumes when CLK falls. The dummy column is never written.

Capsa architecture doesn't yet say what ends the word line of a write, since
sense enable is blocked. That is stated when the read control is drawn.

Specification rows of the tile
==============================

These rows are locked in the specification and are open until the tile and its
benches are built.

.. list-table:: Locked rows of the tile
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Condition
   * - read_access
     - access
     - at most 2.5 ns
     - Word line at 50% to DOUT at 50%, worst of both values and the corner
       words, at ss_slow
   * - pattern
     - pattern
     - 0 errors
     - Write-and-read pattern on the corner words, with droop and bounce
       during sense enable through the supply resistance
   * - supply_collapse
     - pattern
     - at most 165 mV
     - The corner's supply less the lowest VDD minus VSS at the sense
       amplifiers during sense enable. 150 mV of it is injected droop and
       bounce, so the tile's own share is at most 15 mV.
   * - read_mc
     - slice
     - 0 errors
     - Both values on rows 0 and 15 of a one-column slice, every one of 40
       mismatch samples at tt

Rules for the planned parts and benches
=======================================

Each planned part and bench must keep these rules from Second review of the
plan.

.. list-table:: Rules from Second review of the plan
   :header-rows: 1

   * - Part or bench
     - Rule
     - Case
     - Build step
   * - Write driver and tile
     - Drive the write driver from WE and DIN latched at the rising CLK edge,
       and state the setup and hold times of both.
     - 1
     - 5, 8
   * - Sense amplifier and read control
     - Block sense enable and DOUT capture during writes with the latched WE.
     - 2
     - 6, 7, 8
   * - Row decoder
     - A gating bench on the extracted decoder steps all 16 addresses, and
       only the matching word line may rise.
     - 3
     - 7
   * - Tile
     - Check that each decoder output reaches its own row.
     - 3
     - 8
   * - Access bench
     - Print the net input-referred differential at sense enable for both
       values at every corner. Fail when the smaller one is below six times
       the offset sigma measured by the offset bench.
     - 4
     - 6, 9
   * - Pattern bench
     - Count an error whenever DOUT changes during a write, besides every bit
       read wrong.
     - 2
     - 9
   * - Pattern bench
     - Change WE and DIN just after the hold time.
     - 1
     - 9
   * - Pattern bench
     - Set the clock period of each corner from that corner's own access
       time.
     - 5
     - 9
   * - Trial tile
     - Time an extracted trial tile before the periphery layout.
     - 5
     - 8
   * - Pattern and supply_collapse rows
     - Keep both on sram16. No trimmed array stands in for the tile.
     - 5
     - 8, 9
