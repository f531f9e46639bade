===========================
The sram16 tile (planned)
===========================

Of this tile, the two bit cells and the bit-cell array are built. The array
generator in ``capsa/cells/array.py`` draws ``array16``, 16 rows by 17
columns of the asymmetric core with a tap strap below the first row and above
every row pair and a VDD bus on Metal3 along the top, as the guide Bit-cell
array describes, and the guide Budget gives the budget of the read access and
of the CI run. Nothing else of the tile is built. This guide describes the
tile as Capsa architecture lays it out in section The tile, with the rules of
Design review of the plan. No figure of the tile has been measured, and none
is given here beyond the limits of its rows.

Design
======

The tile ``sram16`` holds 16 rows of 16 asymmetric bit cells and one dummy
column. Around the array it has a NAND row decoder, and for each column a
precharge-equaliser, a write driver and a sense amplifier. The self-timed read
control, edge-triggered registers for ADDR, WE and DIN, and local decap
complete it. Tap straps between the cell rows tie the substrate and the
wells, and each sense amplifier sits in its own guard ring.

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
     - Row address, captured at the rising CLK edge
   * - WE
     - input
     - Write when high at the rising CLK edge, read when low
   * - DIN[15:0]
     - input
     - Write data, captured at the rising CLK edge
   * - DOUT[15:0]
     - output
     - Read data, held until the next read completes. A write leaves it
       unchanged.
   * - VDD, VSS
     - supply
     - 1.2 V nominal

ADDR, WE and DIN are captured in edge-triggered registers at the rising CLK
edge and held for the whole cycle. The decoder, the write driver and the
sense-enable logic read only the registered values, so you may change each
input once its hold time after the rising edge has passed, even while the
word line is still high. A bench measures the setup and hold times, and the
datasheet and the Liberty state them.

The row decoder reads the master of each address register, which holds the
address captured at the rising edge for the whole CLK high phase, and holds
every word line low while CLK is low, when the masters follow ADDR (Row
decoder guide, section Schematic).

A latch that is transparent while CLK is low would not serve. Its WE would
change at the falling edge while the previous cycle's word line and timing
line are still settling (Design review of the plan, finding 18).

Read
====

1. While CLK is low, the precharge-equalisers hold every bit line and the
   dummy bit lines at VDD.
2. Before the rising edge, set ADDR and hold WE low. Keep both over their
   setup and hold window.
3. When CLK rises, the registers take ADDR, WE and DIN, precharge is released
   and the addressed word line rises.
4. The dummy cell of that row pulls the timing bit line down. When it crosses
   the threshold of the sense-enable inverter, sense enable rises.
5. Each sense amplifier resolves, its output is captured in DOUT, and the word
   line falls.
6. Precharge resumes when CLK falls. DOUT keeps the data until the next read
   completes.

Write
=====

1. Before the rising edge, set ADDR and DIN and raise WE. Keep them over
   their setup and hold window.
2. When CLK rises, the registers take ADDR, WE and DIN, precharge is released
   and the addressed word line rises.
3. The write driver of each column pulls BL or BLB low from the registered
   DIN. It is enabled only while the registered WE and CLK are both high, so
   it never pulls against precharge.
4. The word line also selects the dummy cell of that row, so the timing bit
   line falls as in a read. Sense enable and the DOUT capture stay off, so
   DOUT keeps the data of the last read.
5. The word line stays high until CLK falls. Then the word line falls, the
   write driver turns off and precharge resumes. The dummy column is never
   written.

The CLK high time therefore bounds the write, and the datasheet states it
(Design review of the plan, findings 16 and 19).

Sense enable and the DOUT capture are allowed only while CLK is high and the
registered WE is low (Design review of the plan, findings 12 and 18). The
CLK term is needed because the written row's dummy cell also pulls the
timing line down, and that line is still low just after CLK falls.

In standby you hold CLK low, so precharge is on, every word line is low and
the write driver is off.

Specification rows of the tile
==============================

These locked rows judge the tile, and they are open until the tile and its
benches are built. The rows on ``sram16`` are judged on its C-only
extraction, and read_mc on the RC extraction of ``sram16_slice`` (Budget,
section Netlists of each row).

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
     - Six writes and six reads of 0, 1 and checkerboard on words 0 and 15
       after a VDD ramp with no initial condition on any cell node, at all
       seven corners, with each corner's clock period
       from its own access time and droop and bounce during sense enable
       through the supply resistance. An error is a bit read wrong or any
       DOUT change from the rising edge of a write cycle to the next rising
       edge.
   * - supply_collapse
     - droop
     - at most 165 mV
     - One read of each value on words 0 and 15 with droop and bounce during
       sense enable. The figure is the corner's supply less the lowest VDD
       minus VSS at the sense amplifiers during sense enable. 150 mV of it is
       injected droop and bounce, so the tile's own share is at most 15 mV.
   * - read_mc
     - slice
     - 0 errors
     - Both values on rows 0 and 15 of a one-column slice, every one of 40
       mismatch samples at tt

Rules for the planned parts and benches
=======================================

Each part and bench below must keep these rules as it is built or changed.
The Finding column gives
N for Design review of the plan, finding N, and the Build step column gives
the step of Capsa architecture, section Build order, that builds the part or
bench.

.. list-table:: Rules from Design review of the plan
   :header-rows: 1

   * - Part or bench
     - Rule
     - Finding
     - Build step
   * - Write driver
     - Capture DIN in its edge-triggered register at the rising CLK edge, and
       drive BL or BLB only from the registered DIN.
     - 11, 18
     - 5
   * - Write driver
     - Enable the driver only while the registered WE and CLK are both high.
       The registered DIN changes only at the next rising edge.
     - 19
     - 5
   * - Row decoder and read control
     - Capture ADDR and WE in edge-triggered registers at the rising CLK edge
       that hold them for the whole cycle. The decoder and the sense-enable
       logic read only the registered values.
     - 11, 18
     - 7
   * - Sense amplifier and read control
     - Allow sense enable and the DOUT capture only while CLK is high and the
       registered WE is low.
     - 12, 18
     - 6, 7
   * - Read control
     - Hold the word line of a write high until CLK falls.
     - 16
     - 7
   * - Row decoder
     - A decoder bench on the extracted decoder steps all 16 addresses
       through the registers. Only the addressed word line may rise above
       VDD/2, and every other stays below VSS plus 10% of VDD.
     - 13
     - 7
   * - Tile
     - Check that each decoder output reaches the access gates of its own row
       on the extracted tile netlist.
     - 13
     - 8
   * - Tile
     - Run the decap_removed fault against supply_collapse on the droop
       bench.
     - 20
     - 8
   * - Pattern and supply_collapse rows
     - Keep both on sram16. No trimmed array stands in for the tile.
     - 15
     - 8, 9
   * - Trial array
     - Time the extracted array, drawn by the tile's own array generator,
       before the periphery layout and at each change of the array.
     - 15
     - 5
   * - Access bench
     - Print the net input-referred differential at sense enable for both
       values at every corner. Fail when the smaller one is below six times
       the offset sigma measured by the offset bench.
     - 14
     - 6, 9
   * - Pattern bench
     - Count an error whenever DOUT changes from the rising edge of a write
       cycle to the next rising edge, besides every bit read wrong, and read
       a word other than the one last written.
     - 12
     - 9
   * - Pattern bench
     - Change ADDR, WE and DIN right after their hold time.
     - 11
     - 9
   * - Pattern bench
     - Read straight after a write.
     - 18
     - 9
   * - Pattern bench
     - Write word 0, write other data to word 15, and then read word 0.
     - 19
     - 9
   * - Pattern bench
     - Set the clock period of each corner from that corner's own access
       time plus a stated margin, and run six writes and six reads on words
       0 and 15 after the supply ramp.
     - 15
     - 9
   * - Pattern bench
     - Run at ss_slow with that corner's own clock period, so that its CLK
       high time bounds each write.
     - 16
     - 9
   * - Droop bench
     - Print collapse_mv from one read of each value on words 0 and 15.
       The row supply_collapse is judged on this figure, not on the pattern
       bench.
     - 20
     - 9
   * - Setup and hold bench, datasheet and Liberty
     - Measure the setup and hold times of ADDR, WE and DIN, and state them
       in the datasheet and the Liberty.
     - 11
     - 10
   * - Datasheet
     - State the CLK high time that bounds a write.
     - 16
     - 10
   * - Liberty
     - Run the models configuration in ``make test`` with its cost counted in
       the budget estimate. Cover the three datasheet corners unless the
       timed run leaves room for more.
     - 21
     - 10
