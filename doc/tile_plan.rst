===========================
The sram16 tile (planned)
===========================

This guide describes the tile as Capsa architecture lays it out in section
The tile, with the rules of Design review of the plan. The bit cells, the
array, the column periphery, the sense stack and the row decoder are built
and drawn into the tile's floor plan, ``Tile`` in ``capsa/cells/sram16.py``.
The control cell and the dummy column's periphery are not built, and the
floor plan keeps an empty slot for each. The floor plan is built as the
trial ``sram16_trial``, which is checked outside CI and not signed off, and
no figure of the tile's specification rows has been measured yet.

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

Floor plan
==========

The row decoder stands left of the array with its row origin on the array's
bottom edge, so each word line leaves the decoder at the height of its row
and meets the array's word line by abutment. Under each data column lie,
from the array down, the precharge-equaliser, the sense stack of its column
pair and the write driver. Bit lines run on Metal2 from the array through
the precharge-equaliser and the sense stack into the write driver. DOUT
leaves each sense stack on Metal4 and runs past the write drivers to the
bottom edge, beside DIN. The dummy column's cores are the array's last two
columns, wired to their values (Bit cells, section Wired cores): column 16
holds the reference cores, which hold a zero and pull BL[16] down in every
read, and column 17 the timing cores, which hold a one and pull BLB[17]
down through PGR and PDR (Dummy column).

.. list-table:: Blocks of the floor plan, origin at the decoder's bottom left
   :header-rows: 1

   * - Block
     - Place
     - Size
   * - Row decoder
     - x 0, y 49.11 um
     - 27.695 um by 96.15 um
   * - Array, 16 rows by 18 columns
     - x 27.695 um, y 99.51 um
     - 56.34 um by 45.75 um
   * - Write drivers, one per data column
     - y 0
     - 3.13 um by 17.37 um each
   * - Sense stacks, one per column pair
     - y 17.37 um
     - 6.26 um by 79.93 um each
   * - Precharge-equalisers, one per data column
     - y 97.30 um
     - 3.13 um by 2.21 um each
   * - Control slot
     - x 0, y 0
     - 27.695 um by 49.11 um
   * - Dummy-column slot
     - x 77.775 um, y 0
     - 9.39 um by 99.51 um
   * - Decap area
     - x 84.035 um, y 99.51 um
     - 3.13 um by 45.75 um

The floor plan is 87.165 um wide and 145.26 um tall, 12,662 um2, or
49.5 um2 for each of its 256 bits. The kit's own single-port SRAM macros
give, from their datasheets, 8.57 um2 a bit for the smallest, 256 words of
8 bits, and 3.59 um2 a bit for the largest, 8,192 words of 32 bits. A tile
of 256 bits spends most of its area on the periphery of its 16 columns and
on the decoder, where a macro of thousands of bits shares them.

.. list-table:: Area a bit against the kit's single-port macros
   :header-rows: 1

   * - Block
     - Bits
     - Area, um2
     - um2 a bit
   * - sram16 floor plan
     - 256
     - 12,662
     - 49.5
   * - RM_IHPSG13_1P_256x8_c3_bm_bist
     - 2,048
     - 17,546.88
     - 8.57
   * - RM_IHPSG13_1P_64x64_c2_bm_bist
     - 4,096
     - 50,489.13
     - 12.33
   * - RM_IHPSG13_1P_1024x16_c2_bm_bist
     - 16,384
     - 79,673.73
     - 4.86
   * - RM_IHPSG13_1P_8192x32_c4
     - 262,144
     - 939,914.93
     - 3.59

Slots
-----

Each slot is a box that the cell drawn into it must fill, with the pins
that it must meet. ``Tile.slots()`` gives both.

.. list-table:: Slots of the floor plan
   :header-rows: 1

   * - Slot
     - Holds
     - Must meet
   * - Control, 27.695 um by 49.11 um under the decoder
     - The CLK buffer, the WE register, the precharge and word-line enable,
       and the write-enable and sense-enable gate
     - At its top edge, the decoder's ADDR[0] to ADDR[3] and WLEN on Metal2
       and its CLK on Metal3, which it drives or carries up from the tile's
       bottom edge. At its right edge, the write drivers' CLK on Metal3 at
       y 0.105 um to 0.405 um and WEN on Metal3 at y 15.06 um to 15.36 um.
   * - Dummy column, 9.39 um by 99.51 um under columns 16 and 17 and one
       column beyond them
     - The precharge-equalisers of the reference and timing columns, the
       D, DB and timing lines and the sense-enable threshold inverter
     - At its top edge, BL[16], BLB[16], BL[17] and BLB[17] on Metal2 at
       the columns' bit-line positions. At its left edge, PCHB on Metal1 at y 99.19 um,
       and SE, D and DB on Metal3, one of each at the upper amplifiers'
       heights and one at the lower amplifiers'.

PCHB and SE reach the column periphery only from the dummy-column slot,
since the decoder stands beside the sense stacks and the precharge row. The
control cell therefore sends them to that slot. The tile joins the two rows'
SE, D and DB lines on Metal5 inside the first column pair, so the slot's
cells may take either height.

Supplies and decap
------------------

The supply straps run on Metal5, 800 nm wide, over the whole height at each
column-pair boundary. Counted from the array's left edge, VDD straps stand
on the even boundaries and VSS straps on the odd ones. Each strap drops a via stack onto every rail that it crosses where
the stack's pads clear the cells' own wiring. Where a rail leaves no room
under the strap, a Metal2 riser takes the stack up or down to a clear site
within a column pair, and a Metal5 jog returns to the strap. Each VSS strap
also lands on the array's Metal4 VSS straps beside it at every tap strap.
The decoder's VDD line joins the array's VDD bus on Metal3, and its VSS line
joins the array's first Metal4 VSS strap.

The sense stacks' rings are VSS rails of their own pair, and each ring is
joined through its top side, since the lower ring's bottom side leaves no
room for a riser. The area right of the array, above the dummy-column slot,
is kept for decap. The free right half of each amplifier's ring, about
2.7 um by 17 um, is kept for decap too (Sense amplifier, section Layout).

The trials
----------

``make trial`` builds two trials and checks them with ``signoff run
signoff/trial.toml --only drc,lvs,pex``, a configuration that
``signoff/sram.toml`` does not include and CI does not run.

.. list-table:: Trials of the floor plan
   :header-rows: 1

   * - Trial
     - What it holds
     - Extraction
   * - sram16_trial
     - The floor plan as above
     - C only, as the tile will be signed off
   * - sram16_slice_trial
     - The same floor plan with one column pair of periphery. The array
       keeps all 18 columns, so that each word line carries the tile's
       load, and the other columns' bit lines are left open.
     - RC, as the slice's Monte Carlo will run

The slice keeps one column pair, not one column, because a sense stack
serves two columns. Both trials pass DRC, LVS and extraction in the run of
``make trial`` on the tree that wired the dummy column's two columns into
the array, on top of commit 375fd63. The tile's extraction holds 3,302
devices and 12,313 capacitors, and the slice's 2,168 devices, 24,959
resistors and 27,590 capacitors. With one unwired dummy column and the
two-stage sense amplifier, on the tree of commit c29cf1a, they held 3,206
devices and 12,315 capacitors, and 2,072 devices, 22,838 resistors and
27,553 capacitors. With the single-latch amplifier, on commit 7bae904,
they held 3,046 devices and 11,493 capacitors, and 2,052 devices, 23,361
resistors and 27,346 capacitors.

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
