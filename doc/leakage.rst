=============
Leakage bench
=============

``benches/leakage.sp`` measures the standby leakage of both bit cells in both
stored states and prints the two ratios that the specification's rows
leak0_ratio and leak1_ratio judge. Signoff runs it at tt_hot (tt, 1.2 V,
85 C) on the extracted cells.

Design
======

The bench places one instance of each cell for each stored state, and each
instance has its own VDD, BL and BLB sources. Leakage is counted as power
over VDD: the power that the VDD source and both bit-line sources of an
instance deliver, divided by VDD. A source held at VSS delivers no power,
so a current that flows into it is counted where it leaves VDD, never
subtracted. The word line and VSS are shared, and both sit at ground.

.. list-table:: Instances of the bench
   :header-rows: 1

   * - Instance
     - Cell
     - Bias
   * - asym_zero, asym_one
     - bitcell_asym
     - Standby of the locked rows: WL at VSS, BL and BLB at VDD
   * - sym_zero, sym_one
     - bitcell_sym
     - Standby
   * - peer_zero, peer_one
     - kit_size_peer, a schematic in the deck at the kit bit cell's sizes
       (PD and PG 0.3/0.13 um, PU 0.15/0.13 um)
     - Standby
   * - asym_zero_bllow, asym_one_bllow, sym_zero_bllow, sym_one_bllow
     - bitcell_asym and bitcell_sym
     - WL and BL at VSS, BLB at VDD

A nodeset puts each instance in its state, and the bench checks after the
operating point that every Q and QB sits on the right side of VDD/2. If one
doesn't, it prints no figure at all, so the row fails as not measured rather
than passing on a cell that has flipped.

Figures
=======

.. list-table:: Figures of the bench, leakage in pA of power over VDD
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio0, ratio1
     - Zero-state and one-state leakage of bitcell_asym over bitcell_sym, at
       standby. Judged by leak0_ratio (at most 0.5) and leak1_ratio (a stretch
       row, at most 1.2).
   * - leak0_asym_pa, leak1_asym_pa, leak0_sym_pa, leak1_sym_pa
     - Each cell's leakage in each state, at standby
   * - leak0_peer_pa, leak1_peer_pa, ratio0_peer, ratio1_peer
     - The peer's leakage, and bitcell_asym over the peer
   * - leak0_bllow_asym_pa, leak1_bllow_asym_pa, leak0_bllow_sym_pa, leak1_bllow_sym_pa, ratio0_bllow, ratio1_bllow
     - The separate figure with BL low. It never enters ratio0 or ratio1.
   * - the same names with _tran_pa
     - The average over a long transient at the same bias, for the leakage
       proof

Results
=======

The figures below come from ``signoff run signoff/sram.toml`` in ``make test``
at tt_hot, on the extracted cells of the final sizes in the sizing table
(Sizing study). The leakage proof's run of the bench in the same ``make test``
gave the same figures.

.. list-table:: Leakage at tt_hot on the extracted cells, final sizes
   :header-rows: 1

   * - Cell
     - Zero state, pA
     - One state, pA
   * - bitcell_asym
     - 122.7
     - 512.8
   * - bitcell_sym
     - 163.0
     - 163.0
   * - kit_size_peer (schematic)
     - 213.2
     - 213.2

.. list-table:: Ratios at tt_hot on the extracted cells, final sizes
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Verdict
   * - ratio0
     - 0.753
     - leak0_ratio, at most 0.5
     - missed, stands open in signoff/pending as out of reach
   * - ratio1
     - 3.15
     - leak1_ratio, at most 1.2, stretch
     - missed, gates nothing
   * - ratio0_peer
     - 0.576
     - none
     - reported only
   * - ratio0_bllow
     - 0.612
     - none
     - reported only
   * - ratio1_bllow
     - 2.58
     - none
     - reported only

ratio0 is taken against the frozen reference of minimum devices, which leaks
163.0 pA with a zero stored. Against the kit's own bit cell, which leaks
213.2 pA, the same asymmetric cell reads 0.576. The Sizing study guide shows
why no sizing within the stability rows reaches 0.5.

The one-state figure is high because PGR is 0.35 um long to hold read SNM
with a one stored, and the lv NMOS leaks more at longer length. In the one
state PGR carries about 378 pA of the hand estimate's 495 pA. The hand sizing
guide gives the paths of both cells.

BL low and a grounded bit line
==============================

With BL at VSS the zero state loses the PGL path, so both cells leak less
with a zero stored and more with a one stored, because PGL then carries the
supply. The figure is printed apart and is never fed into ratio0.

Grounding BLB instead makes PGR carry the supply in the zero state. The test
``tests/test_leakage_bench.py`` grounds BLB of the standby instances in a copy
of the bench, and requires ratio0 to rise while the same ratio taken from
signed source currents stays put, because the grounded source's current
cancels the extra supply. On the schematic views at tt_hot its run printed
ratio0 rising from 0.755 to 2.34 on the final sizes, and 0.754 from the signed currents.

Leakage proof
=============

``scripts/leakage_proof.py`` runs the bench on the extracted netlists of the
last signoff run at the corner of the rows, tt_hot. It passes only if every
operating-point figure agrees with its transient average within 1%, and if
its ratio0 and ratio1 agree with the figures that signoff judged in
``build/signoff/sram/report.json`` within 0.1%. ``make test`` runs it after
signoff. In the run of the results above, every pair agreed to better than
0.001%.

The transient runs for 2 us from the initial conditions of the stored
states and is averaged over its second half. The bench checks every stored
state again at its end and prints no average if one has flipped, since a
flipped symmetric cell leaks as much as before and the averages alone would
not show it. It starts without uic, because
with uic the pieces of an extracted node that the initial condition doesn't
name start at ground, and a cell started that way can flip or hang at its
metastable point.

Running the bench
=================

You run the bench alone on the extracted cells with
``signoff sim signoff/sram.toml leakage --corner tt_hot``. The hand sizing
also runs it, on the schematic views, through ``capsa.study.leakage_bench``.
