===========
Hand sizing
===========

The package ``capsa.sizing`` estimates the currents of the kit's lv devices
and the standby leakage of a 6T bit cell without a simulator. You use it to
see which devices of a cell to lengthen or narrow before you run the benches.
Its models are fitted from ngspice DC points of ``sg13_lv_nmos`` and
``sg13_lv_pmos`` at the tt corner, 1.2 V, 27 C and 85 C, and every estimate is
compared with ngspice.

Device models
=============

Each device type at each temperature has one ``DeviceModel``. It holds two
laws and three small leakage terms.

.. list-table:: Laws of a device model
   :header-rows: 1

   * - Law
     - Form
     - Use
   * - Subthreshold with DIBL
     - I = I\ :sub:`c` (W/L) exp((Vgs - Vt + eta Vds) / (n vT)) (1 - exp(-Vds/vT)),
       with I\ :sub:`c` = 100 nA, so Vt is the constant-current threshold
     - Off current, and any current below threshold
   * - Alpha power (Sakurai and Newton)
     - I = I\ :sub:`D0` ((Vgs - V\ :sub:`T`) / (vdd - V\ :sub:`T`))\ :sup:`alpha` above
       the knee V\ :sub:`D0` ((Vgs - V\ :sub:`T`) / (vdd - V\ :sub:`T`))\ :sup:`alpha/2`,
       and the parabola of the law below it
     - On current
   * - Gate tunnelling
     - Current per um2 of an on device whose channel sits at the other rail
     - Leakage of the on devices of a cell
   * - Overlap tunnelling
     - Current per um of width between the gate and a diffusion vdd away
     - Leakage of the off devices' gate edges
   * - Junction leakage
     - Current per um of width of one diffusion vdd from the bulk, at the kit's
       default diffusion area
     - Leakage of the reverse-biased diffusions

The kit's devices don't follow the textbook trend with length, so the model
assumes none. At W = 0.3 um and 85 C the fitted NMOS threshold falls from
0.40 V at L = 0.13 um to 0.15 V at 1 um and 0.10 V at 10 um. That is the
reverse short-channel effect of a halo-implanted device, and it outruns the
W/L factor, so the lv NMOS leaks more at longer gate length over most of the
practical range. The PMOS threshold falls only from 0.39 V to 0.28 V over the
same lengths, so W/L wins and the PMOS leaks less as it is lengthened. Every
parameter is therefore fitted at each size of a grid, six widths from 0.15 to
2 um by nine lengths from 0.13 to 10 um, and interpolated bilinearly in ln W
and ln L. A size outside the grid is refused with an error that names the
width or length.

.. list-table:: DC points of each size on the grid, with source and bulk at the rail
   :header-rows: 1

   * - Point
     - abs(Vgs), V
     - abs(Vds), V
     - Gives
   * - off
     - 0
     - 1.2
     - Vt, overlap and junction terms
   * - above off
     - 0.1
     - 1.2
     - slope factor n
   * - low drain
     - 0
     - 0.05
     - DIBL eta
   * - gate on
     - 1.2
     - 0
     - gate tunnelling
   * - on low, on middle, on
     - 0.6, 0.9, 1.2
     - 1.2
     - I\ :sub:`D0`, V\ :sub:`T` and alpha
   * - linear
     - 1.2
     - 0.1
     - the knee V\ :sub:`D0`

The fitted parameters are in ``capsa/sizing/models.toml``, which
``python -m capsa.sizing.fit`` writes. Never edit that file by hand.

Cell leakage
============

``leakage(sizing, models, temperature, state, bias)`` returns the leakage
power over vdd of a cell in amperes, from its entry in the sizing table. It
sets every node to a rail and sums each device's paths.

.. list-table:: Paths that the estimate counts
   :header-rows: 1

   * - Path
     - When
   * - Channel
     - An off device with vdd between drain and source
   * - Gate tunnelling
     - An on device with both diffusions at the rail opposite its gate
   * - Overlap tunnelling
     - Each diffusion of an off device that sits vdd from its gate
   * - Junction leakage
     - Each NMOS diffusion at vdd, and each PMOS diffusion at ground

A zero is stored when Q is low. In that state PUL, PDR and PGL carry the
channel leakage. The bias ``standby`` is the one of the locked rows, word line
at VSS and both bit lines at VDD. The bias ``bl_low`` holds BL at VSS and is
only used for the separate figure of the leakage bench.

.. code-block:: python

   from capsa.cells.table import load_table
   from capsa.sizing import leakage, load_models

   models, table = load_models(), load_table()
   zero = leakage(table["bitcell_asym"], models, 85, "zero")
   one = leakage(table["bitcell_asym"], models, 85, "one")

Which devices to change
=======================

``capsa.study.ranking`` takes the reference cell ``bitcell_sym`` and tries
two moves on each device at 85 C: length doubled, and width cut to two thirds
but not below 0.15 um. It ranks each kind of move by the zero-state leakage
it saves and gives the on current the device loses. The tables at the end of
this guide hold the full ranking.

Changes are ranked to 0.01 pA and equal ones in the device order of the sizing
table (PUL, PUR, PDL, PDR, PGL, PGR). PDR and PGL are the same device at the
same bias, so lengthening either raises the zero-state leakage by the same
figure, and an order taken from the last bits of the floating-point sums
would differ from one machine to the next.

.. list-table:: What the ranking shows for the zero state, frozen reference
   :header-rows: 1

   * - Device
     - Lengthen
     - Narrow
   * - PUL
     - Saves leakage, the only device that does
     - At the minimum width already
   * - PDR, PGL
     - Raise leakage most of all, by the reverse short-channel effect
     - At the minimum width already
   * - PDL
     - Raises leakage
     - At the minimum width already
   * - PUR, PGR
     - No effect worth a change
     - At the minimum width already

The frozen reference is the cell of minimum devices (Sizing study), so
lengthening PUL is the one move left that saves zero-state leakage. You never
lengthen an NMOS to cut leakage. The ranking only halves or doubles sizes,
and the lv NMOS off current dips a little between 0.15 and 0.2 um, which is
why the sizing study also tries PDR a little wider than the reference's. The
read and write margins that these moves cost are judged by the stability
benches, not by this ranking.

Check against ngspice
=====================

``python -m capsa.study.report`` runs ngspice on the devices at seven sizes
between the grid points, and runs the leakage bench on the schematic views of
both cells at the corners tt and tt_hot. It runs the bench a second time with
an off-grid candidate in place of ``bitcell_asym``, so that the cell check
sees the interpolation as well. Each estimate must agree with its ngspice
value within the tolerance of its kind.

.. list-table:: Tolerances of the estimates
   :header-rows: 1

   * - Figure
     - Tolerance
   * - Off current of a device
     - 10%
   * - On current of a device
     - 10%
   * - Leakage of a cell in one state
     - 5%
   * - Leakage ratio
     - 5%

In the run that wrote the tables below, on the final sizes, 98 of the 100
estimates agree. Two miss by 5.2% against 5%, the zero-state leakage of
bitcell_asym with BL low at tt_hot and the ratio0_bllow made from it. With BL
low, PDR carries most of that figure, and the lv NMOS off current dips between
the grid widths 0.15 and 0.2 um, where the interpolation in ln W can't follow
it. At PDR's 0.18 um the estimate comes out high. Neither figure feeds a row
of the specification, and ``make sizing`` still exits non-zero on them. The
test ``tests/test_hand_estimates.py`` repeats every ngspice run of the report
in each ``make test``, fails on any estimate beyond its tolerance that its
list of known misses doesn't hold (it holds these two), and compares the
committed tables with a fresh render. It also shows that a doubled
zero-state estimate and a one-state estimate put in place of the zero-state
one both fail.

The estimate of a cell is made on the schematic, with the kit's default
diffusion areas. The extracted cells that signoff judges leak about 1% less,
as the leakage bench guide shows.

Regenerating
============

Run ``make sizing`` after a change of the sizing table or of the kit's
models. It refits ``capsa/sizing/models.toml`` and rewrites
``doc/hand_sizing_tables.rst``, and it fails when an estimate leaves its
tolerance.

Tables
======

.. include:: hand_sizing_tables.rst
