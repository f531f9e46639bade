=============
Row decoder
=============

``RowDecoder`` in ``capsa/cells/row_decoder.py`` drives the 16 word lines of
the array from ADDR[3:0]. Four address registers capture ADDR at the rising
CLK edge. Two 2-to-4 predecoders and sixteen NAND word-line drivers raise the
addressed word line while CLK and WLEN are both high, and hold every word line
low while either is low. Word line i leaves the right edge at the height of
array row i, so the tile places the decoder with its row origin on the
array's bottom edge.

.. image:: row_decoder.png
   :alt: Layout of the row decoder

Schematic
=========

Each register is the tile's flip-flop (Flip-flop guide) with its master's
output Y brought out. The master is opaque while CLK is high, so Y holds the
address captured at the rising edge for the whole CLK high phase, and it
settles a setup time before the edge. The predecoders decode Y, so their
outputs are already settled when CLK rises, and a word line rises after the
enable only.

While CLK is low the master follows ADDR, and the predecoder outputs follow it
too. No word line can rise then, because each driver also takes EN, the AND
of CLK and WLEN. When CLK falls, EN falls two gates later, while a new
address needs the master's two inverters and the predecoder's two gates
before it reaches a driver. The decoder bench changes ADDR right after each
rising edge, so the falling edge of every cycle runs this race at every
corner. The registers' slave outputs Q and QB drive nothing here.

.. list-table:: Gates, from the registers to the word lines
   :header-rows: 1

   * - Gate
     - Count
     - Inputs
     - Output
     - NMOS, PMOS widths (um)
   * - Inverter
     - 4
     - A\ *k*, the master of register *k*
     - A\ *k*\ B
     - 1.0, 2.0
   * - NAND2 and inverter
     - 1
     - WLEN, CLK
     - EN
     - gate 1.5, 2.0; inverter 2.0, 4.0
   * - NAND2 and inverter
     - 4
     - A3 or A3B, A2 or A2B
     - PH0 to PH3
     - gate 1.5, 1.0; inverter 1.0, 3.0
   * - NAND2 and inverter
     - 4
     - A1 or A1B, A0 or A0B
     - PL0 to PL3
     - gate 1.5, 1.0; inverter 1.0, 3.0
   * - NAND3 and inverter
     - 16
     - EN, PL\ *i* mod 4, PH\ *i* div 4
     - WL[*i*]
     - gate 1.5, 1.0; inverter 1.5, 4.0

Every device is 0.13 um long, and each register's devices are 1.0 um wide.
The first input of a NAND drives the device next to its output, so EN, the
last to arrive, switches the shortest path.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer and edge
     - Use
   * - ADDR[0] to ADDR[3]
     - Metal2 at the bottom edge, one under each register
     - Row address, captured at the rising CLK edge
   * - CLK
     - Metal3 along the bottom edge under the registers
     - Clock
   * - WLEN
     - Metal2 at the bottom edge, right of the registers
     - Word-line enable from the control cell
   * - WL[0] to WL[15]
     - Metal3 at the right edge, at the array rows' heights
     - Word lines
   * - VDD, VSS
     - Metal3, the two lines over the PMOS and NMOS diffusions
     - Supplies

Word-line load and driver size
==============================

A word line crosses 17 cells, the 16 data columns and the dummy column, and
gates two access devices in each, PGL 0.15 / 0.13 um and PGR 0.15 / 0.35 um.
You size the drivers from this load.

.. list-table:: Hand estimate of one word line's load
   :header-rows: 1

   * - Part
     - Value
     - Source
   * - Gates of 17 PGL and 17 PGR
     - 13.7 fF at tt, 12.7 fF at ss_slow
     - Gate charge over the supply of two kit NMOS of 2.55 um width, lumping
       each device kind, source and drain at VSS, gate ramped from 0 V to
       VDD in one ngspice run
   * - Wire
     - 18.2 fF
     - The sum of the capacitors on WL[3] in signoff's C-only extraction of
       array16
   * - Total
     - 31 fF at ss_slow
     - The gates at ss_slow and the wire, 12.7 fF plus 18.2 fF

A lv PMOS of 1 um width gives 100 uA at ss_slow with half the supply across
it (the same ngspice run). The word-line inverter's 4.0 um PMOS then lifts
31 fF by half the supply in about 31 fF x 0.54 V / 400 uA = 42 ps, a small
part of the decoder's 0.6 ns share. Its NMOS is 1.5 um so that the word line
falls soon after CLK falls. The bench loads each word line with the same two
lumped NMOS and an 18.2 fF capacitor.

Layout
======

The cell stacks three parts from the bottom. The four registers sit side by
side along the bottom edge, odd ones mirrored, with CLK on Metal3 along their
bottom. Above them lie the predecoder strips, and above those the sixteen
driver strips beside the array's rows.

Each gate and its output inverter are drawn as one turned strip. Its gates
run along x across an NMOS diffusion on the left and a PMOS diffusion on the
right, and its contacts and gates alternate up the strip. The inverter shares
its supply contact with the gate, and a narrower finger meets a wider one
there, with the wider diffusion stopped Gat.d short of the narrower finger's
gate. Inputs are contacted left of the NMOS diffusion and reach their tracks
on Metal1. The inner node and the inverter's gate meet on Metal1 in the gap
between the diffusions. Outputs leave on Metal2.

* Metal2 tracks left of the strips carry CLK, WLEN, the register outputs and
  every strip output up to the gates that take them. A predecoder strip's
  output runs left to its own track, and each track lies right of every track
  that starts below it, so no output crosses a track.
* Metal3 lines carry VSS and VDD over the diffusions, with a via stack on each
  supply contact, on each tie and on each register rail, which runs right on
  Metal1 under the lines.
* The PMOS diffusions share one NWell column. Each tie band holds a substrate
  tie and a well tie.
* The drivers sit four to a group between two tie bands, at 2.64 um pitch. A
  group spans four array rows and two straps, so each word line runs on
  Metal2 from its driver's output to its array row's height and leaves on
  Metal3.

The cell is 27.70 um wide and 96.15 um tall, of which 50.40 um lie below the
row origin, beside the column periphery in the tile. It passes DRC, LVS,
extraction and LEF in the signoff run of ``make test``.

Decoder bench
=============

``benches/decoder.sp`` is written by ``scripts/decoder_deck.py``. It steps
the 16 addresses through the extracted decoder in the order 0, 15, 1, 14, 2,
13 and so on, so that every step turns over two to four address bits. CLK has
a 3 ns period, high for 1.5 ns, the CLK low time of the cycle budget at
ss_slow. Each address is set up before its rising edge and changed 0.1 ns
after it, as the write bench changes DIN. WLEN is tied to CLK.

.. list-table:: Figures of the bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - wrong_rows
     - Cycles, from one rising edge to the next, in which the addressed word
       line stays below VDD/2 or any other word line rises above 10% of VDD
     - decoder_wrong_rows, 0 at every corner
   * - delay_ns
     - CLK at 50% to the addressed word line at 50%, slowest of the 16
       cycles, printed only when wrong_rows is 0
     - decoder_delay, at most 0.6 ns at every corner, the decoder's share
       of the cycle (Budget guide, section Cycle budget)
   * - off_ns
     - CLK falling through 50% to the addressed word line below 10% of VDD,
       slowest of the 16 cycles
     - None, printed for the precharge that follows

.. list-table:: Results on the C-only extraction (signoff run of ``make test`` in ``.ci/run`` of commit 334d48e)
   :header-rows: 1

   * - Corner
     - wrong_rows
     - delay_ns
     - off_ns
   * - tt
     - 0
     - 0.240
     - 0.290
   * - ff
     - 0
     - 0.199
     - 0.243
   * - ss
     - 0
     - 0.289
     - 0.351
   * - fs
     - 0
     - 0.247
     - 0.284
   * - sf
     - 0
     - 0.233
     - 0.296
   * - tt_hot
     - 0
     - 0.244
     - 0.300
   * - ss_slow
     - 0
     - 0.373
     - 0.448

The largest figure, 0.373 ns at ss_slow, leaves 0.227 ns of the 0.6 ns share.
In the tile WLEN comes from the control cell, and its own delay after CLK adds
to the word line's rise.

The bench runs on C-only parasitics, as the array's does. A signoff run on a
configuration that differs from ``signoff/sram.toml`` only in taking RC
parasitics for row_decoder, at the bench's earlier step of 20 ps (a
configuration that is not committed), gave wrong_rows 0 at
every corner and delays 2.7% (ss_slow, 0.383 ns) to 4.3% (ff, 0.207 ns) longer
than on C only. That run took 154 s of spec time against 19 s for C only.

Faults
======

Two fault patches change the generator, so layout and schematic change
together and LVS passes. Signoff plants each in a copy, rebuilds the decoder
and reruns the bench at every corner, which must fail decoder_wrong_rows. In
the signoff run of ``make test`` each gave wrong_rows 2 at all seven corners.

.. list-table:: Faults of the decoder
   :header-rows: 1

   * - Fault
     - Change
     - Wrong cycles
   * - wordlines_swapped
     - Rows 5 and 6 take each other's predecoder outputs
     - Addresses 5 and 6 each raise the other's word line
   * - predecoder_miswired
     - Row 9 takes PH1 in place of PH2
     - Address 9 raises no word line, address 5 raises WL[5] and WL[9]

``tests/test_row_decoder.py`` evaluates the strips' logic for every address,
with and without each patch, and ``tests/test_decoder_deck.py`` runs the deck
on a stand-in decoder of ideal sources, with a line just above and just below
each level, the slowest cycle early and late, and a missing or garbled
decoder.

Open points
===========

* The setup and hold times of the registers are not measured yet
  (capsa:bench:setup_hold). The bench changes ADDR 0.1 ns after the edge and
  decodes right at every corner, which bounds the hold time of this corner
  set, not the register's.
* The row-order check on the tile, which traces each word line to the access
  gates of its own row, comes with the tile (capsa:check:row_order).
