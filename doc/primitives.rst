==========
Primitives
==========

Capsa draws every cell from five primitives in ``capsa/primitives/``. Each is
a frozen dataclass of explicit parameters. It checks them against the kit's
rules when you make it, and raises ``RuleError`` naming the parameter and
the rule when one is out of bounds. It writes a SPICE subcircuit with
``spice()`` and a one-cell layout with ``draw()``, and the LEF comes from the
drawing.

.. list-table:: The primitives
   :header-rows: 1

   * - Primitive
     - Draws
     - Sample cell
   * - ``MosArray``
     - Gate fingers of one lv device on shared or split diffusion, with
       contact columns
     - ``sample_mos_array``
   * - ``TapStrap``
     - A row of contacts on a substrate or well tie
     - ``sample_tap_strap``
   * - ``GuardRing``
     - A contacted P+ ring in the substrate or N+ ring in NWell around an
       inner box
     - ``sample_guard_ring``
   * - ``DecapArray``
     - MOS gate capacitors in a grid of units with their own ties
     - ``sample_decap_array``
   * - ``MatchedPair``
     - Two interdigitated halves with dummy fingers at both ends
     - ``sample_matched_pair``

Each primitive is signed off on its own in a sample cell, sized as the tile
will use it and given the ties it needs, with DRC, LVS, extraction and LEF
in ``signoff run signoff/sram.toml``. ``capsa/cells/samples.py`` draws the
samples and ``python -m capsa.build NAME`` builds one.

How a drawing is kept
=====================

A ``Drawing`` (``capsa/views.py``) holds one cell in its own klayout.db
layout, in integer nanometres, with copies of the child cells it places. It
writes its own cell alone to a GDS file and keeps its children as
references, so that ``make`` merges the files of a hierarchy into one.

A primitive records its ports without labels. Only the top cell of a
signed-off block labels its ports, so that the extracted netlist carries no
labels of inner cells. A sample places the primitive, labels the ports in
its own top cell, and moves its drawn box to the origin, where the LEF's
origin lies.

MosArray
========

In its own frame the channel runs along x. Diffusion columns and vertical
gate fingers alternate from left to right, and the channel spans y from
-width/2 to width/2. Column 0 is a source, and sources and drains alternate.
A finger narrower than a contact pad gets dog-bone pads around its contacts,
as the kit's own devices do. Each contact column lies under a Metal1 pad
whose endcaps point along the channel, so a turned array leaves its
neighbours room.

.. list-table:: MosArray parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bound
   * - ``device``
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
     - the kit's lv devices
   * - ``width``, ``length``
     - W per finger and L, in um
     - Act.a and Gat.a, in 10 nm steps so a finger is centred
   * - ``fingers``
     - Gate fingers
     - at least 1
   * - ``shared_diffusion``
     - Fingers share their source and drain columns, or stand apart at Act.b
     -
   * - ``contact_rows``
     - Contacts in each column
     - at least 1, and as many as fit at Cnt.b and Cnt.c
   * - ``pad_area``
     - Grow each Metal1 pad across the channel to the M1.d area
     - default on

With one contact row a pad is 0.26 by 0.16 um, under M1.d (0.09 um2). A lone
array therefore grows each pad across the channel to 0.26 by 0.35 um. A cell
whose own Metal1 covers every pad, as the bit cells' does, sets
``pad_area=False`` and keeps the pads at contact height, and the cell's name
then ends in ``_routed``. Three arrays that failed M1.d alone when drawn at
random stay as fixed cases in ``tests/test_mos_array.py``.

``sample_mos_array`` is a precharge pull-up, one PMOS finger of 0.5 / 0.13 um,
with its gate brought to a contact above the channel and a well tie below it
in one NWell. The tie carries the bulk, port B.

.. image:: sample_mos_array.png

TapStrap
========

In its own frame the tie's Activ spans x from 0 to the length and y from
-150 to 150 nm. One row of contacts lies under a Metal1 strip of the same
length, made taller than the contacts where a short strip would miss M1.d. A
substrate tie is P+ (pSD) outside NWell. A well tie is N+ inside an NWell
that it encloses by NW.e.

.. list-table:: TapStrap parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bound
   * - ``kind``
     - ``substrate`` or ``well``
     -
   * - ``length``
     - Length of the tie in um
     - Act.d for a tie one contact pad high, on the 5 nm grid

``sample_tap_strap`` is the substrate tie of the bit-cell tap strap, as the
array places it, under an NMOS finger of the asymmetric core's pull-down
width (0.18 / 0.13 um). A tie alone holds no device, and signoff's LVS
refuses a schematic without one, so the sample gives the tie the bulk it
serves. Its port VSS is the tie's Metal1.

.. image:: sample_tap_strap.png

GuardRing
=========

The ring runs round an inner box whose lower left corner is the origin. Its
Activ is four sides of the given width, contacted all round, with Metal1
over the whole ring. A substrate ring is P+ under pSD, which reaches pSD.c1
past the Activ on both edges. A well ring is N+ in an NWell annulus that
reaches NW.e past the Activ on both edges. The ring's port is VSS or VDD on
the bottom side.

.. list-table:: GuardRing parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bound
   * - ``kind``
     - ``substrate`` (P+, VSS) or ``well`` (N+ in NWell, VDD)
     -
   * - ``inner_width``, ``inner_height``
     - The clear box inside the ring's Activ, in um
     - Act.b, and pSD.b or NW.b across the hole that the implant or well
       leaves
   * - ``width``
     - Width of the ring's Activ
     - one contact with Cnt.c enclosure, 0.3 um
   * - ``metal``
     - Metal1 over the whole ring. Without it only the bottom side is
       contacted and covered, as a tab.
     - default on

The inner box is the hole of the Activ. Keep what you place inside at the
spacing rules from it: Act.b from the Activ, pSD.d from a substrate ring's
pSD for N+ inside, and NW.d from a well ring's NWell.

``sample_guard_ring`` is a substrate ring round the box of the matched pair
sample, 0.3 um clear on every side, with the pair inside. The ring carries
the pair's bulk, port VSS.

.. image:: sample_guard_ring.png

Continuity check
----------------

``scripts/guard_ring_check.py GDS CELL [--inner LEFT BOTTOM RIGHT TOP]``
reads the merged GDS of a block and the ring's cell. CELL may be a pattern
such as ``'guard_ring_*'``, which must match exactly one cell. It passes only
if the ring's Activ and its Metal1 each form one closed loop, that is one
merged polygon with one hole, and the two holes overlap. With ``--inner``,
given in um in the ring cell's frame, each hole must also hold that box.
Shapes that touch only at a corner count as apart. A missing file, cell or
layer fails, and so does a per-cell file whose children are not defined in
it. ``make test`` runs it on the ring of ``sample_guard_ring``.

The check does not look at implants or contacts, and it judges a cell that
holds only a ring. A Metal1 loop that runs round the same area but off the
Activ passes.

DecapArray
==========

A decap array is a MOS gate capacitor between VDD and VSS. Each row is a
MosArray of ``units_x`` gate fingers on shared diffusion, with every
diffusion column filled with contacts. Rows are mirrored in turn, so that
neighbouring rows share either a poly strap or a tie. Each finger runs into
a contacted poly strap under a Metal1 rail of the gate net, and each
diffusion column runs in Metal1 to the rail of the other net over the tie
strap. The rails of the gate net join a Metal1 spine on the left and those of
the diffusion net one on the right, so each supply is one Metal1 shape.

.. list-table:: Nets of each device
   :header-rows: 1

   * - Device
     - Gate
     - Diffusion and bulk
     - Ties
   * - ``sg13_lv_pmos``
     - VSS
     - VDD
     - N+ well ties, all in one NWell, with the pSD of rows that face each
       other across a poly strap bridged
   * - ``sg13_lv_nmos``
     - VDD
     - VSS
     - P+ substrate ties

.. list-table:: DecapArray parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bound
   * - ``device``
     - ``sg13_lv_pmos`` or ``sg13_lv_nmos``
     - the kit's lv devices
   * - ``unit_width``, ``unit_length``
     - W and L of one unit, in um
     - Act.a and Gat.a, in 10 nm steps
   * - ``units_x``
     - Gate fingers in each row, sharing diffusion
     - at least 1
   * - ``units_y``
     - Rows, mirrored in turn
     - at least 1

The SPICE view holds one device line per row, with ``ng`` equal to
``units_x``, so LVS merges the parallel fingers.

``scripts/decap_capacitance.py`` runs ngspice on the SPICE view of the decap
unit at tt, 1.2 V and 27 C, on one thread. The capacitance comes from one AC
point at 1 MHz with the array biased at 1.2 V, and the gate leakage from the
operating point. It writes the table below, and ``--check`` compares the
committed table with a fresh run. A test compares the capacitance per gate
area with the gate oxide capacitance Cox = 3.9 eps0 / toxo, where toxo is
read from the kit's model parameters (2.24 nm for the lv NMOS, which gives
15.41 fF/um2, and 1.97 nm for the lv PMOS). The ratio must lie from 0.6 to
1.1, since poly depletion and the inversion layer add about 0.5 to 1 nm in
series with the oxide, while overlap and fringe add a few percent at 2 um
length. Half or twice any ratio in the band falls outside it.

.. include:: decap_table.rst

The tile's decap unit is PMOS. Its capacitance is within 4% of the NMOS
unit's, and its gate leakage per area is six times lower. One PMOS unit
leaks 2.5 nA through its gates at 27 C and one NMOS unit 14.9 nA. The plan's
5 to 10 pF is 13 to 26 PMOS units, which leak 32 to 65 nA in standby.

``sample_decap_array`` is that unit, 4 by 2 units of 2 / 2 um, with ports
VDD and VSS.

.. image:: sample_decap_array.png

MatchedPair
===========

A matched pair is two halves of one MosArray interdigitated on one diffusion.
Each letter of the pattern is a unit of two fingers round one drain, and the
units meet on shared source columns. ``ABBA`` centres both halves on the
middle of the row, and ``ABAB`` spreads them evenly. A half of 4 fingers
gives one pattern of four units, and a half of 8 gives the pattern twice.
Every dummy finger at each end has its gate, source and drain on the common
source S, so it is off and shorted, and LVS drops it.

.. list-table:: MatchedPair parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bound
   * - ``half``
     - The MosArray of each half: device, W per finger, L, fingers and
       contact rows
     - a multiple of 4 fingers, on shared diffusion
   * - ``pattern``
     - ``ABBA`` or ``ABAB``
     -
   * - ``dummies``
     - Dummy fingers at each end
     - at least 1

The A gates rise to a poly bar above the channel and the B gates fall to one
below it, each bar a contact's height with Cnt.d enclosure and Gat.b clear of
the other half's gate ends. Each bar is contacted over the source column
nearest its middle, where no drain pad reaches. Three Metal2 lines run along
the row, S on the channel's centre line with DA above it and DB below it, and
a Via1 joins each column to its own line. Each dummy gate rises to a contact
landing, which Metal1 joins to the source column outside it.

.. list-table:: MatchedPair ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - DA, DB
     - Metal2
     - drains of the two halves
   * - GA, GB
     - Metal1
     - gates of the two halves
   * - S
     - Metal2
     - common source, and every dummy
   * - B
     - none in the pair
     - bulk, which the cell that places the pair ties

``sample_matched_pair`` is the sense amplifier's bit-line input pair, NMOS of
4 fingers of 1.0 / 0.4 um in each half, ``ABBA`` with one dummy at each end,
and a substrate tie below it as port B. Pelgrom's law with the kit's
mismatch parameter for the lv NMOS (3.9 mV um for the threshold) gives each
half, 4 um by 0.4 um, a threshold sigma of 3.9 / sqrt(1.6) = 3.1 mV, and the
pair a sigma of 4.4 mV. The sense amplifier's offset bench measures the
whole amplifier, whose latch sets most of its offset (Sense amplifier,
section Offset).

.. image:: sample_matched_pair.png

The fault ``poly_spacing_cut`` widens each dummy's contact landing, which
leaves the left landing 170 nm from the A bar, under Gat.b. signoff plants
it in a copy and it must fail drc on ``sample_matched_pair``.

Samples
=======

.. list-table:: Signed-off samples
   :header-rows: 1

   * - Cell
     - Primitive and size
     - Ports
   * - ``sample_mos_array``
     - MosArray, PMOS 0.5 / 0.13 um, one finger, with a well tie
     - D, G, S, B
   * - ``sample_tap_strap``
     - TapStrap, the bit-cell strap's substrate tie, under an NMOS of
       0.18 / 0.13 um
     - D, G, S, VSS
   * - ``sample_guard_ring``
     - GuardRing, substrate, round the matched pair sample
     - DA, GA, DB, GB, S, VSS
   * - ``sample_decap_array``
     - DecapArray, the tile's decap unit, PMOS, 4 by 2 units of 2 / 2 um
     - VDD, VSS
   * - ``sample_matched_pair``
     - MatchedPair, the sense amplifier's bit-line input pair, with a
       substrate tie
     - DA, GA, DB, GB, S, B

The pictures come from ``make pictures``, which runs
``scripts/layout_pictures.py`` on the built samples. Activ is green, GatPoly
red, Metal1 blue, Metal2 purple, pSD pink and NWell tan.
