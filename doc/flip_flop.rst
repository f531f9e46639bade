===========
Flip-flop
===========

``FlipFlop`` in ``capsa/cells/flip_flop.py`` is the edge-triggered register
of the tile. It captures D at the rising CLK edge and holds Q and QB for the
whole cycle. The write driver holds one for DIN, the row decoder four for ADDR, and
the control cell will use the same cell for WE. With ``master_output`` the
master's output Y also leaves at the top edge, on Metal3 over the third
diffusion column. The row decoder decodes it (Row decoder guide).

The cell is a static master-slave flip-flop of clocked inverters. While CLK is
low the master follows D and the slave holds. While CLK is high the master
holds and the slave passes the master's value to Q. Both latches keep their
value with a clocked feedback inverter, so the register holds its state with
the clock stopped in either phase.

Schematic
=========

Each clocked inverter is a series stack of a data device and a clock device
in each of the PMOS and the NMOS half. Every device is 0.5 / 0.13 um.

.. list-table:: Stages from the bottom rail up
   :header-rows: 1

   * - Stage
     - Inverter
     - Clocked inverter
     - Clocked inverter on while
   * - 1
     - CLK to CLKB
     - D to X, the master's input
     - CLK is low
   * - 2
     - X to Y
     - Y to X, the master's feedback
     - CLK is high
   * - 3
     - QB to Q
     - Y to QB, the slave's input
     - CLK is high
   * - 4
     -
     - Q to QB, the slave's feedback
     - CLK is low

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer and edge
     - Use
   * - D
     - Metal2 at the bottom edge
     - Data input
   * - CLK
     - Metal3 at the bottom edge, right of the rows
     - Clock, captured at the rising edge
   * - Q, QB
     - Metal3 at the top edge
     - Outputs
   * - VDD
     - Metal1 rails between stages 1 and 2 and between stages 3 and 4,
       strapped together on Metal3
     - Supply, with the well ties
   * - VSS
     - Metal1 rails at the bottom edge, between stages 2 and 3, and at the
       top edge
     - Ground, with the substrate ties

Layout
======

The cell spans one column of the array, 3.13 um, so that a register sits
under each column. Each stage is an NMOS row and a PMOS row on shared gate
columns. An inverter of one finger stands left of a clocked inverter of two
fingers on its own diffusion, and the two diffusions line up on one grid of
contact columns. Stages alternate in orientation so that neighbours share a
rail.

Between the two rows of a stage lies a channel of two or three levels. Every
gate is contacted on the level of its net, the split clock gate's NMOS half
on the level nearest the NMOS row and its PMOS half on the level nearest the
PMOS row. Metal2 runs along a level, Metal3 risers carry nets from stage to
stage, and each output column joins its NMOS and PMOS pads through a via
stack under its riser. CLK rises on a column of its own right of the rows.

The mirrored neighbour in the next column meets the cell at its edges, so
every well is drawn across the full width and every Metal2 run at the CLK
riser ends with its via enclosure above and below rather than beside it.
The band along the bottom edge holds no Metal3 but the CLK riser, so that a
cell below can run a CLK line through it.

.. image:: flip_flop.png

Results
=======

The cell passes drc, lvs, pex and lef in ``signoff run`` of ``make test``.
``tests/test_flip_flop.py`` clocks the schematic at tt through six edges with
D changed 0.1 ns after each rising edge. Q takes the value that D held before
each edge and keeps it until the next. The write bench checks the extracted
register inside the write driver at every corner (Write driver).

The setup and hold times are not measured yet. They stand in the open items
as the setup and hold bench.
