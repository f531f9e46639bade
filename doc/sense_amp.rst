=================
Sense amplifier
=================

``SenseAmp`` in ``capsa/cells/sense_amp.py`` reads one column. It is a
two-stage latch. In the first stage two NMOS input pairs on one tail, as in
section III of "Low-Leakage Asymmetric-Cell SRAM", discharge the nodes X and
Y. One pair weighs BL against BLB and the other, narrower, pair weighs the
dummy column's lines D and DB with reversed connection. In the second stage
a cross-coupled latch resolves P against Q, each node held low by a release
NMOS whose gate is X or Y, so that the latch sees the first stage's
amplified difference and its own offset divides by that gain. The amplifier
sits inside a substrate guard ring, and a latch outside the ring holds its
decision on DOUT until the next read. The cell is two columns wide, so two
amplifiers stacked serve a mirrored pair of columns. ``SenseStack`` stacks
them (Column periphery, section Sense stack).

Operation
=========

While SE is low, two PMOS resets hold X and Y at VDD and the tail is off.
X and Y hold both release NMOS on, so P and Q stand low, and the latch's
PMOS switch is off, since the SE inverter holds its gate SEB high. The
output inverters hold A and B high, and the DOUT latch keeps its value.

When SE rises, the tail conducts and the two pairs discharge X and Y. The
side whose gates stand higher discharges its node faster. One inverter
later SEB falls and the switch feeds the latch's PMOS from T2, so P and Q
rise against their release NMOS. The side whose X or Y has fallen further
holds its node the more weakly, rises first, and the cross-coupled pair
takes it to VDD and the other node back to VSS. P rises when BL stands
above BLB, in a read of a one, so A falls and sets DOUT to 1. Q rises in a
read of a zero, so B falls and clears DOUT to 0.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - BL, BLB
     - Metal2, down from the top edge at the even column's bit-line positions
     - Bit lines of the column
   * - D, DB
     - Metal3 lines across the full width
     - Reference lines of the dummy column, shared by every amplifier
   * - SE
     - Metal3 line across the full width, over the ring's bottom side
     - Sense enable, high to read, shared by every amplifier
   * - DOUT
     - Metal3, at the bottom edge
     - Read data, held until the next read
   * - VDD
     - Metal1 rail across the full width at the bottom edge
     - Supply, with the rail's well tie
   * - VSS
     - Metal1, the guard ring
     - Ground, the ring being the substrate tie of the amplifier

Schematic
=========

.. list-table:: Devices, all lv devices with the bulk on VSS or VDD
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Size (um)
   * - XTAIL
     - T
     - SE
     - VSS
     - 2 fingers of 0.25 / 0.3
   * - XINPUT, half A and half B
     - X, Y
     - BL, BLB
     - T
     - MatchedPair, each half 4 fingers of 1.0 / 0.4, ABBA, one dummy at
       each end
   * - XREFERENCE, half A and half B
     - X, Y
     - D, DB
     - T
     - MatchedPair, each half 4 fingers of 0.15 / 0.4, ABBA, one dummy at
       each end
   * - XRESETX, XRESETY
     - X, Y
     - SE
     - VDD
     - 0.5 / 0.13
   * - XENABLEP, XENABLEN
     - SEB
     - SE
     - VDD, VSS
     - 0.5 / 0.13, the SE inverter
   * - XSWITCH
     - T2
     - SEB
     - VDD
     - 2 fingers of 3.0 / 0.13
   * - XRELEASEP, XRELEASEQ
     - P, Q
     - X, Y
     - VSS
     - 2.0 / 0.4
   * - XLATCHPP, XLATCHPQ
     - P, Q
     - Q, P
     - T2
     - 2 fingers of 1.5 / 0.2 each, interleaved on one diffusion
   * - XLATCHNP, XLATCHNQ
     - P, Q
     - Q, P
     - VSS
     - 1.0 / 0.2
   * - XOUTPA, XOUTNA, XOUTPB, XOUTNB
     - A, B
     - P, Q
     - VDD, VSS
     - 0.5 / 0.13, the output inverters
   * - XDOUT, twelve fingers
     -
     -
     -
     - 0.5 / 0.13. Two inverters make S = NOT A and R = NOT B, and a NOR
       latch makes QB = NOR(S, DOUT) and DOUT = NOR(QB, R).

The release NMOS are long, and the latch PMOS wide, so that P and Q part
while X and Y still stand near 0.9 V, where the pairs still amplify. The
tail is weak for the same reason: it lets X and Y integrate the input for
longer before the latch fires. The schematic screen gave 8.19 mV at tt with
this tail against 9.61 mV with a tail of twice the width (section Attempts
to lower the offset).

The output inverters give P and Q one equal load each, and the DOUT latch's
own inverters do the same for A and B, whatever the latch holds. A NAND
latch driven by the first latch's nodes straight, which an earlier draft
used, loads them by its state. Scratch runs of the offset bench on that
draft's schematic at tt, not kept in the project, found a decision that
followed the stored value: after a zero the amplifier needed BL 58.4 mV
above BLB to read a one, and after a one it needed BLB 57.1 mV above BL to
read a zero.

Weighting of the reference pair
===============================

The asymmetric cell reads a zero faster than a one. On the bare array at
ss_slow, BL falls 100 mV in 81.8 ps under a zero and BLB in 104.4 ps under a
one (Bit-cell array, section Read bench). The dummy column stores the faster
value, zero, so its line DB falls in every read, and DB drives the pair half
on the Y side, beside BLB. It pushes towards a one.

With weight w, the reference pair's transconductance over the bit-line
pair's, the net input in favour of the right decision is

* in a zero read, BLB + w DB less BL + w D, which is (1 - w) of BL's fall
  when DB falls as fast as BL,
* in a one read, BL + w D less BLB + w DB, which is BLB's fall plus w of
  DB's.

With equal weights the zero read would cancel to nothing, which is the case
of the plan review's finding 2. With the two pairs at the same length and the
same bias, w is their width ratio, 0.15 / 1.0 = 0.15. The reference pair is
already at the least Activ width of the kit, so a smaller weight would need a
longer reference pair or a slower reference line. Sense enable in the read
bench comes 400 ps after the lines start to fall. BL has then fallen
205.0 mV in a zero read and BLB 160.6 mV in a one read, and the nets are
0.85 x 205.0 = 174.3 mV and 160.6 + 0.15 x 205.0 = 191.4 mV. The weight that
would make both equal is 0.108, where both would be 182.8 mV, so the drawn
weight leaves the zero read 8.6 mV short of that balance.

Offset
======

``benches/offset.sp`` holds BL and BLB 50 mV below VDD on average, D and DB at
VDD, and bisects the difference BL less BLB from -100 mV to +100 mV in 7
steps, to 1.56 mV. An error spread evenly over that interval adds 0.45 mV
in quadrature, which moves a sigma of 8.3 mV by 0.15%. Each step first reads a zero,
so that every step starts from the same DOUT, then leaves SE low for 1.5 ns,
the CLK-low time of the cycle budget, and reads DOUT 1.0 ns after SE rises. It
prints offset_mv, the difference at which DOUT turns to a one. A positive
offset means that BL must stand that much above BLB to read a one after a
zero. The range of 100 mV each way holds more than five sigmas, so no sample
of the 40 falls outside it. The step count, the read time and the bench's
10 ps time step come from the step study (Budget guide, section Time steps
of the benches), which the two-stage cell passed again. Signoff runs
it on the extracted cell over the 40 mismatch samples of the locked row
offset_sigma, whose stretch bound is 10 mV.

.. figure:: offset_histogram.png

   Offsets of the 40 samples at tt, from the offset runs of ``signoff run
   signoff/sram.toml`` in ``make test`` of commit c29cf1a, drawn by ``make
   tables``

.. list-table:: Offset over the 40 samples, extracted two-stage cell, signoff run of make test of commit c29cf1a
   :header-rows: 1

   * - Figure
     - At tt, offset_sigma
     - At ff, 1.08 V and 85 C, offset_sigma_ff_hot
   * - Sigma
     - 8.33 mV, against at most 10 mV (stretch row, met)
     - 11.28 mV, against at most 10 mV (stretch row, missed)
   * - Mean
     - -1.84 mV
     - -2.27 mV
   * - Least and greatest
     - -27.34 mV (sample 17) and +10.16 mV (sample 4)
     - -35.16 mV (sample 17) and +16.41 mV (sample 13)

The single latch that the cell had before gave 18.33 mV at tt, with a mean
of -2.97 mV, in the signoff run of ``make test`` in ``.ci/run`` of commit
334d48e.

``scripts/offset_histogram.py`` draws the histogram from signoff's own runs
and fails when its sigma differs from signoff's figure by more than
0.01 mV.

Estimate against the bench
--------------------------

``scripts/offset_estimate.py`` reads the kit's mismatch model, which draws
each lv NMOS threshold with a sigma of 3.9 mV um over the square root of its
total gate area. The bit-line pair's halves of 4 um by 0.4 um differ by
4.36 mV, and the reference pair's halves of 0.6 um by 0.4 um by 11.26 mV,
which counts 1.69 mV at the weight of 0.15. The two pairs give 4.68 mV.

In the two-stage latch the pairs set about half of the offset. Runs of the
offset bench on the screened two-stage schematic at tt, with the kit's
mismatch on one group of devices at a time, gave 4.29 mV for the input
pairs, against their estimate of 4.68 mV, 4.02 mV for the latch PMOS,
2.96 mV for the release NMOS and 0.74 mV for the latch NMOS (section
Attempts to lower the offset). The release NMOS pair's own Pelgrom figure is
6.17 mV, 3.9 mV um over the square root of 2.0 um by 0.4 um, times the
square root of 2, so the first stage passes the release pair's error to the
input divided by about 2.1.

The single latch that the cell drew before was set by its latch NMOS.
Scratch runs of the offset bench on its schematic at tt, 20 seeds each, with
the kit's mismatch switched off (mm_ok=0) on every device outside one group,
gave these sigmas. Their script is not in the project.

.. list-table:: Offset sigma of the single latch by group of devices with mismatch, schematic at tt, 20 seeds
   :header-rows: 1

   * - Group
     - Sigma (mV)
     - Estimate
   * - Both input pairs
     - 5.13
     - 4.68, the Pelgrom figure above
   * - Latch NMOS
     - 24.35
     - 12.3 for the pair alone, 3.9 mV um over the square root of
       1.0 um by 0.2 um, times the square root of 2
   * - Latch PMOS and resets
     - 2.43
     -
   * - Tail and DOUT latch
     - 2.19
     -

The pairs agree with the estimate within 10%. The latch NMOS count about
twice their own threshold spread, so the input stage passes less than its
input to them. A transient of an earlier draft at tt showed why. X and Y
parted by about twice the input while they fell, but by the time A and B
parted, X and Y had fallen near T, the pairs ran in triode and the parting of
X and Y was gone, so the latch NMOS decided alone. The same scratch runs, 12
seeds each, tried other sizes. A weaker tail cut the hysteresis of the
draft but not the spread. Twice the latch NMOS width gave 20.8 and 20.0 mV,
since a wider latch NMOS carries a larger current error for its smaller
threshold spread. A longer input pair, 0.8 um, gave 12.3 mV over those 12
seeds but read a one wrong at ss_slow within the bench's 1.0 ns of sense
enable. Over 40 samples the same pair gave 19.73 mV on the schematic against
21.94 mV for the single latch's sizes, and read every value right (section
Attempts to lower the offset), so the 12-seed figure does not stand.

A longer run
------------

``make mc SAMPLES=1000`` runs the offset bench over 1,000 mismatch samples at
tt through ``signoff sim``, outside CI, without droop. On the two-stage cell
the offset run was started on the tree of commit c29cf1a as ``signoff sim
signoff/sram.toml offset --corner tt --samples 1000 --at droop_on=0``,
pinned to six cores with ``taskset -c 2-7`` while other runs used the
remaining two. Its 1,000 samples at tt took 22 min 54 s of wall time from
the first run's log to the last, about 8.2 core seconds a sample. The
command then went on to 1,000 more samples at tt with the second row's
1.08 V and 85 C, and it was stopped there, so that part has no figure.
``make mc`` now names tt's supply and temperature, so that it runs the
first condition alone.

.. list-table:: Offset at tt on the extracted cell, 40 and 1,000 samples
   :header-rows: 1

   * - Cell and samples
     - Sigma
     - Mean
     - Upper 97.5% bound of the 40-sample sigma
   * - Two-stage, 40, the row offset_sigma
     - 8.33 mV
     - -1.84 mV
     - 10.70 mV
   * - Two-stage, 1,000
     - 8.36 mV
     - -4.51 mV
     -
   * - Single latch, 40
     - 18.33 mV
     - -2.97 mV
     - 23.53 mV
   * - Single latch, 1,000
     - 21.55 mV
     - -0.51 mV
     -

The first 40 of the 1,000 samples are the row's own and give its 8.33 mV
again. The 1,000-sample sigma lies within 0.3% of the 40-sample one, inside
its upper bound and inside the bound of the larger sigma, 14.48 mV at ff,
1.08 V and 85 C, that the sense margin uses. The mean of -4.51 mV lies
about 17 standard errors from zero, so the drawn cell keeps a systematic
offset of that size, in the direction that asks BLB to stand higher to read
a zero. The sense margin's bound covers the spread and not this mean. The
read bench's nets of 174.3 mV and more cover both. The single latch's run
was made on commit a5539cf with the target that commit a9731eb then
committed, pinned to two cores, in 37 min 17 s of wall time and 4,388 s of
user time.

Attempts to lower the offset
----------------------------

Each attempt was screened on the schematic with the offset bench over its 40
samples at tt and at ff with droop, and with the read bench at every corner,
through ``signoff sim`` with signoff's own seeds on scratch configurations
outside CI. An attempt counts only if every read row holds at every corner.
The single latch that the cell then drew ran the same way as the reference.
On the schematic it gave 21.94 mV at tt, against 18.33 mV on the extracted
cell, so the rows
compare with each other and not with the extracted figure. The Pelgrom
column is 3.9 mV um over the square root of W L, times the square root of 2,
for the latch NMOS pair alone. The runs used the benches of commit 0fced84.

.. list-table:: Attempts on the schematic, 40 samples, sigma in mV
   :header-rows: 1

   * - Attempt
     - Sizes changed (um)
     - Frame
     - Sigma at tt
     - Sigma at ff with droop
     - Pelgrom, latch NMOS pair
     - Slowest read at ss_slow, ns
   * - Single latch as drawn then
     - none
     - fits
     - 21.94
     - 26.82
     - 12.33
     - 0.620
   * - 1, latch NMOS 2.0 / 0.4
     - latch_nmos_width 2.0, latch_length 0.4
     - 0.935 um too wide
     - 11.25
     - 12.53
     - 6.17
     - 0.669
   * - 1, latch NMOS 1.5 / 0.3
     - latch_nmos_width 1.5, latch_length 0.3
     - 0.335 um too wide
     - 13.75
     - 15.93
     - 8.22
     - 0.636
   * - 1, latch NMOS 1.2 / 0.24
     - latch_nmos_width 1.2, latch_length 0.24
     - fits, 25 nm to spare
     - 17.12
     - 20.49
     - 10.28
     - 0.624
   * - 3, input pairs 2.0 / 0.8
     - input_width 2.0, pair_length 0.8, reference_width 0.30
     - fits
     - 18.85
     - 21.74
     - 12.33
     - no one read
   * - 3, input pairs 1.5 / 0.6
     - input_width 1.5, pair_length 0.6, reference_width 0.22
     - fits
     - 19.92
     - 23.56
     - 12.33
     - 0.770

A longer latch NMOS at the same width-to-length ratio lowers the sigma about
as its Pelgrom estimate does, and stays 1.7 to 1.8 times that estimate at
every size, so the latch NMOS still set it. At 2.0 / 0.4 it halves the
sigma, but ``latch_length`` also sets the PMOS row of latch and resets, and
that row no longer fits inside the guard ring, so the cell as drawn cannot
take it. The longest latch that fits, 1.2 / 0.24, lowers the sigma by 22%
on the schematic and keeps every read row. Drawn into the cell on the tree
of commit d6a6c72, it passed DRC and LVS and gave 16.44 mV at tt and
19.20 mV at ff with droop at the corner's own supply on the extracted cell,
against 18.33 mV and 21.58 mV, with the slowest read 0.733 ns at ss_slow, in a ``signoff run
--only spec`` on that tree, whose change was not committed. The cell as committed keeps its sizes,
since the two-stage latch below does far better.

Larger input pairs at the same tail current hardly move the sigma, since
the latch NMOS still decide, and the 2.0 / 0.8 pair does not finish a one
at ss_slow within 1.0 ns. The read bench drives the bit lines from ramps,
so it does not show that the larger pairs also load each bit line, about
99 fF and 64 fF by gate area against 20.3 fF now, which would slow the lines
1.7 to 2.6 times.

The second attempt is a two-stage latch. The input pairs, with the same
sizes and weight, integrate the input onto X and Y, which reset high while
SE is low, through a tail of one finger of 0.5 / 0.3 um. A second stage
latches P against Q. Each of P and Q is held low by a release NMOS of
2.0 / 0.4 um whose gate is X or Y, and the latch PMOS of 3 / 0.2 um take
their current from a PMOS tail of six fingers of 1 / 0.13 um, switched by
SE through one inverter inside the cell. P and Q part while X and Y still
stand near 0.9 V, where the pairs still amplify, so the latch sees their
amplified difference. Two inverters make A and B from P and Q for the
unchanged DOUT latch. Its schematic, ``benches/studies/sense_amp_two_stage.spice``,
was screened the same way. ``signoff/two_stage.toml``, which CI does not
run, points the library's schematic at that file, and ``signoff sim
signoff/two_stage.toml offset --corner tt --samples 40 --schematic --at
droop_on=0`` gave its 7.71 mV again on commit bf24814.

.. list-table:: Two-stage latch on the schematic, 40 samples, sigma in mV
   :header-rows: 1

   * - Cell
     - Sigma at tt
     - Sigma at ff with droop
     - Slowest read at ss_slow, ns
     - Devices
   * - Single latch as drawn then
     - 21.94
     - 26.82
     - 0.620
     - 29
   * - Two-stage latch
     - 7.71
     - 8.89
     - 0.637
     - 36

It meets the stretch bound of 10 mV at both conditions on the schematic and
every read row at every corner. Runs with mismatch on one group of devices
at a time gave 4.29 mV for the input pairs, 4.02 mV for the latch PMOS,
2.96 mV for the release NMOS and 0.74 mV for the latch NMOS. The release
NMOS pair's Pelgrom figure is 6.17 mV, so the first stage's effective gain
is about 2.1. Two tries with a StrongARM second stage failed a read at
ss_slow or let the pairs fall into triode before the latch fired. The runs
were made on commits 0fced84 to d6a6c72, whose benches are the same.

The two-stage latch is the best of the three attempts, and the cell now
draws it (section Layout). Drawing it set four sizes, and the schematic
screen ran again at the drawn sizes on the tree of commit c29cf1a before it
was committed. The tail
keeps the single latch's two fingers at half their width, 0.25 / 0.3 um
each, which is the screened tail's 0.5 um. The resets take the logic length
of 0.13 um, the switch two fingers of 3 um, and each latch PMOS two fingers
of 1.5 um. The same sizes with the single latch's tail of twice the width
gave 9.61 mV and a faster read, so the cell keeps the weaker tail.

.. list-table:: Two-stage latch at the drawn sizes, 40 samples, sigma in mV
   :header-rows: 1

   * - Netlist
     - Sigma at tt
     - Sigma at ff, 1.08 V and 85 C
     - Slowest read at ss_slow, ns
   * - Schematic, tail of 2 x 0.5 um
     - 9.61
     - not run
     - 0.574
   * - Schematic, drawn tail of 2 x 0.25 um
     - 8.19
     - not run
     - 0.631
   * - Extracted cell, first layout
     - 6.85, mean +8.98
     - not run
     - 0.796
   * - Extracted cell as drawn
     - 8.33, mean -1.84
     - 11.28
     - 0.772

The first layout put P's drains on the latch's two end columns and Q's on
its middle one, and ran P through longer risers. Its extraction gave P
7.44 fF of wiring against 5.33 fF on Q, and the mean offset came out at
+8.98 mV, a systematic offset as large as the sigma. The cell as drawn
mirrors the latch about its middle T2 column (section Layout), which brings
P and Q to 4.77 fF and 4.92 fF and the mean to -1.84 mV. Its sigma at tt
meets the stretch bound, and its sigma at ff, 1.08 V and 85 C misses it.
The first layout's figures come from ``signoff sim`` runs on its tree, which
was not committed, and those of the cell as drawn from the signoff run of
``make test``. Extracted, the read at ss_slow is 0.141 ns slower than on the
schematic, and the row's 0.8 ns still holds it by 28 ps. The release NMOS sit
side by side under their own nodes, mirrored about the latch's middle, and
not in common centroid, since each must lie under its node's riser.

Offset under droop
------------------

Signoff runs the offset bench a second time over its 40 samples at ff,
1.08 V and 85 C, in the row offset_sigma_ff_hot, the condition of the
corners and crossings where the drawn cell's offset came out largest. The
bench's parameter droop_on applies the corner's droop of 100 mV on VDD and
bounce of 50 mV on VSS as SE rises for each step's read. The bench reads its
ends and splits each step against the rails as they stand at the read.

A scratch study outside CI ran the bench over 6 samples at every corner and
at the three crossings of the datasheet range, with and without droop,
through ``signoff sim`` on a configuration that lists the drawn cell and the
offset bench, the crossings by ``--at vdd`` and ``--at temp``. It ran on the
tree of commit c29cf1a before it was committed, with the same six samples at every
condition.

.. list-table:: Offset sigma over 6 samples and its ratio to tt without droop, extracted two-stage sense_amp
   :header-rows: 1

   * - Corner
     - Without droop, mV and ratio
     - With droop, mV and ratio
   * - tt
     - 7.57, 1.000
     - 7.74, 1.023
   * - ff
     - 8.65, 1.143
     - 8.52, 1.126
   * - ss
     - 7.15, 0.945
     - not measured
   * - fs
     - 8.41, 1.111
     - 8.25, 1.090
   * - sf
     - 7.31, 0.966
     - 7.15, 0.945
   * - tt_hot
     - 8.37, 1.106
     - 7.89, 1.042
   * - ss_slow
     - not measured
     - not measured
   * - ss, 1.08 V, -40 C
     - 7.03, 0.929
     - not measured
   * - ff, 1.08 V, 85 C
     - 9.08, 1.200
     - 8.88, 1.173
   * - ff, 1.32 V, -40 C
     - 7.62, 1.006
     - 8.25, 1.090

ff at 1.08 V and 85 C is the largest, 1.20 times tt without droop and 1.17
with it. Over 40 samples the same crossing gave 11.28 mV without droop and
11.00 mV with it, in ``signoff sim`` runs on the tree of commit c29cf1a, so droop no longer raises the drawn cell's offset by more
than the spread of the runs, and the second row runs at the crossing without
droop. The single latch that the cell had before was 1.23 times tt at this
crossing with droop and 1.15 without, since its latch NMOS decided straight
on the drooped rails.

Where the table says not measured, the bench printed no offset, because the
end at +100 mV did not give a clean one within 1.0 ns of SE. At ss_slow
without droop DOUT stood at 0.94 V against a rail of 1.08 V, past half the
swing but short of the 90% that the bench asks for. The read bench's nets of
174 mV and more resolve within the row's 0.8 ns at ss_slow (section Read
bench), and the tile gives at least those nets. The tile's droop and pattern
benches will meet the slow corners with droop, where the single latch also
left its ends short at ss_slow and at ss, 1.08 V and -40 C.


Upper bound of the offset
-------------------------

A sigma taken from 40 samples is itself uncertain, so the tile's sense margin
uses the upper 97.5% confidence bound of the larger of the two measured
sigmas, from the chi-square distribution with 39 degrees of freedom (Design
review of the plan, finding 27). ``scripts/offset_bound.py`` reads both
sigmas from signoff's report and the sample counts from its values table,
takes the larger, and writes the bound and six times it. ``make signoff``
runs it after each signoff run, and ``make tables`` writes its table here.

.. include:: offset_bound_table.rst

The table comes from the signoff run of ``make test`` of commit c29cf1a.

At 40 samples the bound is 1.284 times the sample sigma. By hand, 40 samples
at 18.4 mV give 18.4 x (39 / 23.654) ^ 0.5 = 23.63 mV, with 23.654 the tabulated 2.5%
point of chi-square with 39 degrees of freedom, and the
script's tests hold it to that within 0.005 mV. The smaller of the tile's two
input differentials at sense enable must reach six times the bound at every
corner. The read bench gives the amplifier that differential (section Read
bench), and the rows sense_net0 and sense_net1 hold it to 173 mV. That was six
times the bound of the single latch, 28.72 mV at ff, 1.08 V and 85 C with
droop, rounded up. The two-stage latch's bound asks for 86.9 mV, and the
rows stay at 173 mV, since a row is only ever tightened. The tile's timing
line may therefore fire earlier than the rows ask once the access bench
holds the tile's own margin.

Read bench
==========

``benches/sense.sp`` reads a zero, a one and a zero from bit-line ramps. The
lines fall at the bare array's ss_slow rates slowed by the tile's load on each
bit line, 38.4 fF against the bare array's 16.1 fF (Precharge-equaliser,
section Sizing), 100 mV in 195.1 ps for the zero line and in 249.0 ps for the
one line. The amplifier's own input pair is 20.3 fF of that load. ss_slow is the slowest corner of the array read bench, so every
corner runs at these rates. DB falls at the zero line's rate in every read,
which the dummy column must match. SE crosses 50% 400 ps after the lines
start to fall, when the zero read's net reaches six times the upper bound of
the larger offset sigma (section Upper bound of the offset), and stays high
1.0 ns and low 1.5 ns between reads. DOUT carries 5 fF, an estimate of its wire down the tile
and the output register's input.

The bench prints each decision, DOUT 0.1 ns before SE falls, the delay from
SE at 50% to DOUT at 50% on the read where DOUT changes, and the net input at
SE. A read whose DOUT does not cross prints no delay, which fails its row.

.. list-table:: Rows of the project's own on the read bench, judged at every corner on the extracted cell
   :header-rows: 1

   * - Row
     - Bound
     - Share
   * - sense_decision0, sense_decision1
     - 0 and 1
     - Every read right
   * - sense_delay0, sense_delay1
     - at most 0.8 ns
     - The resolve and DOUT shares of the read access, 0.4 ns each (Budget,
       section Access budget)
   * - sense_net0, sense_net1
     - at least 173 mV
     - Six times the upper 97.5% bound of the single latch's larger offset
       sigma, 28.72 mV over 40 samples at ff, 1.08 V and 85 C with droop,
       rounded up, which is twice what the two-stage latch asks

.. include:: sense_table.rst

The nets equal the hand values above at every corner, because the ramps are
the same at every corner. The tests of the bench check its measures on
stand-in waveforms against hand values. The slowest read in the table is a
one at ss_slow, 0.772 ns against 0.8 ns, in the signoff run of
``make test`` of commit c29cf1a. The single latch
read it in 0.735 ns in the signoff run of commit 00c2322. The read bench's
20 ps step held every figure within 0.617% of a 2 ps run of the same deck
at every corner on the two-stage cell (Budget guide, section Time steps of
the benches).

Layout
======

.. figure:: sense_amp.png

   The amplifier, 6.26 um by 38.065 um, drawn by ``make pictures``

From the bottom edge up, the cell holds the VDD rail, the DOUT latch, the
ring's bottom side with the SE line over it and, inside the ring, the
second stage, the tail, the reference pair and the bit-line pair. The
second stage stands in five rows, each diffusion placed with its channel-side
Activ edge on its row's edge.

.. list-table:: Rows of the second stage, from the ring's bottom side up
   :header-rows: 1

   * - Row
     - Diffusions, left to right
     - Channel above it
   * - NMOS of the inverters
     - SE inverter (VSS, SEB), output inverters (A, VSS, B)
     - Levels SE, Q, P and SEB
   * - PMOS of the inverters
     - switch (VDD, T2, VDD), SE inverter (VDD, SEB), output inverters
       (A, VDD, B)
     - The well tie, then the Metal1 bar that joins the latch's T2 columns
   * - Latch PMOS
     - latch (T2, P, T2, Q, T2) with the gates Q, Q, P, P, and the resets
       (X, VDD, Y)
     - Levels P and SE, then Q
   * - Latch NMOS
     - (P, VSS, Q) under the latch's two middle gates
     - The VSS strap across the ring
   * - Release NMOS
     - (VSS, P) under P and (Q, VSS) under Q
     - Levels X and Y, then the tail

* The latch is mirrored about its middle T2 column, so P and Q each drain
  one inner column, and one Metal3 riser joins each node's latch PMOS,
  latch NMOS and release drains and carries it down to the output
  inverters' gates. Each gate pair of the latch meets in a poly bar whose
  contact lies under the other node's riser, so both nodes carry the same
  wiring. The line that takes Q to its output inverter runs on past Q's
  riser to the length of P's line. The extracted cell holds 4.77 fF of
  wiring on P and 4.92 fF on Q, from a ``signoff sim`` of the read bench on
  the tree of commit c29cf1a.
* The two pairs stand upright on one centre line, so that their source line
  T and drain lines X and Y run straight through both on Metal2 down to the
  levels X and Y. Each gate pad leaves sideways on Metal1 to a via. BL comes
  down to its via on Metal2 at its column position, and BLB steps out to its
  via above the pair. D and DB rise to their Metal3 lines at the reference
  pair's height.
* The tail stands upright under the pairs. Its drain takes T from the pairs'
  line, its sources run left into the ring, and its gates meet in a bar that
  a Metal3 riser at the left joins to the SE line. A second riser at the
  right takes SE to the SE inverter's level and to the resets' gate bar.
* The switch's T2 runs on Metal2 to the latch's middle column and up across
  the tie to the T2 bar. Both PMOS rows and the tie share one NWell, NW.f
  clear of the ring.
* A and B run down on Metal2 over the ring to the DOUT latch, which is two
  pieces of three fingers, left S = NOT A and QB = NOR(S, DOUT), right
  DOUT = NOR(QB, R) and R = NOT B. Each output rises on Metal3 from its
  columns to a Metal2 level that reaches its gate.

The right part of the ring beside the pairs is free, about 2.7 um by 17 um.
The tile may use it for its decap. The cell is 9.75 um taller than the
single latch it replaced, mostly for the switch's 3 um row and the two
extra channels, and the free part beside the pairs does not take a row of
the second stage, whose rows need the ring's full width.

The ring is a GuardRing of 0.3 um round an inner box of 5.29 um by
33.625 um. ``make test`` runs the guard-ring continuity check on it after
signoff, and the fault guard_ring_broken cuts a 300 nm gap in the ring's
right side in a copy. Signoff's faults check runs the continuity check on
that copy, which must print "Activ is open".

Figures and their runs
======================

The offset, delay and net figures of the two-stage cell come from ``signoff
run signoff/sram.toml`` in ``make test`` of commit c29cf1a, on the
extracted cell, and ``.ci/run`` gave them again on a clean clone of that
commit. The ratios of the corners and crossings, the first layout's figures
and the 1,000-sample run come from ``signoff sim`` runs on the same tree or,
for the first layout, an earlier one, as
their sections say. The single latch's figures name their commits, and its
group sigmas and the NAND draft's figures come from scratch runs on the
schematic.
