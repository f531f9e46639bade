========
Sign-off
========

You sign off Capsa with the tool ``signoff``, which judges what the project
has built and builds nothing itself. Only a last line of SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that every failure stands on the pending list,
and is not a sign-off.

Configuration
=============

``signoff/sram.toml`` includes the locked specification
``signoff/sram.limits.toml`` unchanged, and lists what the project has built.

.. list-table:: What the configuration lists
   :header-rows: 1

   * - Entry
     - Contents
   * - Cells
     - bitcell_sym and bitcell_asym, each with its merged GDS, its SPICE
       subcircuit and its LEF from build/, extracted with RC parasitics.
       array16, the tile's array, with its merged GDS and its SPICE
       subcircuit, extracted with C-only parasitics and with no LEF
       (Bit-cell array, and Budget, section Netlists of each row). One
       sample of each primitive, sample_mos_array, sample_tap_strap,
       sample_guard_ring, sample_matched_pair and sample_decap_array, each
       with its merged GDS, its SPICE subcircuit and its LEF, extracted with
       RC parasitics (Primitives). The periphery under each column,
       flip_flop, precharge and write_driver, and the assembly
       sample_column_pair, each with its merged GDS, its SPICE subcircuit
       and its LEF, extracted with RC parasitics (Column periphery). The
       sense amplifier sense_amp, likewise (Sense amplifier). The row decoder
       row_decoder, likewise but extracted with C-only parasitics (Row
       decoder)
   * - Rebuilt views
     - The SPICE and LEF views under views/, compared with the fresh build
   * - Benches
     - The leakage bench, which signoff runs at tt_hot on the extracted cells
       for the rows leak0_ratio and leak1_ratio. The butterfly and write-trip
       benches, which signoff runs on the extracted bitcell_asym at the
       corners of the stability rows and over 40 mismatch samples at tt
       (Stability benches). The N-curve bench is not listed, because no row
       judges its figures. The SNM proof runs it. The array read bench
       ``arrayread``, which signoff runs on array16 at every corner
       (Bit-cell array). The precharge and write benches, which signoff
       runs at every corner on one column of 16 extracted cells with the
       extracted precharge-equaliser and write driver
       (Precharge-equaliser, Write driver). The read bench ``sense``, which
       signoff runs at every corner on the extracted sense_amp, and the
       offset bench ``offset``, which it runs over the 40 mismatch samples
       of offset_sigma at tt (Sense amplifier). The decoder bench
       ``decoder``, which signoff runs at every corner on the extracted
       row_decoder (Row decoder).
   * - Rows of the project's own
     - array_bitline_delay0 and array_bitline_delay1, which hold the
       bit-line delays of the array read bench to 300 ps at every corner,
       the bit line's share of the read access (Budget, section Access
       budget). precharge_time, write_time0 and write_time1, which hold the
       precharge and each write to 1.0 ns at every corner, and write_flips,
       which needs both writes of the write bench to land (Budget, section
       Cycle budget). sense_decision0 and sense_decision1, which need each
       read right, sense_delay0 and sense_delay1, which hold SE to DOUT to
       0.8 ns, and sense_net0 and sense_net1, which hold the net input at SE
       to at least 60 mV, all at every corner (Sense amplifier, section Read
       bench). decoder_wrong_rows, which needs every cycle of the decoder
       bench right, and decoder_delay, which holds CLK to the word line to
       0.6 ns, both at every corner (Row decoder, section Decoder bench)
   * - Faults
     - weak_access_min_length, meant to fail leak0_ratio,
       weak_pulldown_narrow, meant to fail read_snm1, and poly_spacing_cut,
       meant to fail drc on sample_matched_pair, and guard_ring_broken,
       meant to make the guard-ring continuity check on sense_amp print
       "Activ is open", and write_driver_rail_close, meant to make the
       wide-line spacing check on sample_column_pair print its M1.e space
       of 0.210 um, and wordlines_swapped and predecoder_miswired,
       each meant to fail decoder_wrong_rows. Each is a patch in
       ``tests/faults/`` that signoff applies to a copy of the project, which
       it then rebuilds with ``make`` (Sizing study, section Faults, and
       Primitives, section MatchedPair).

Open items
==========

``signoff/pending`` starts as a copy of the locked list. It may lose rows, and
gain only rows whose reason starts with 'tool:'. Step 1
dropped the rows of MosArray, TapStrap, bitcell_sym, bitcell_asym and the goal
cell_area_ratio, which are built or computed now, and the three rows of
planted faults, under which nothing fails while no fault is planted. The
faults themselves stay open as rows of the project's own.

Step 2 dropped the rows of the hand sizing, the leakage proof and the leakage
bench, which are built now. The row leak0_ratio stays open with its measured
figure. The locked list had gained rows since step 1. The project's list
took those that are still unmet: the trial array timing, the RC artifacts,
the primitive samples, the array and control cells, the droop, decoder and
setup-and-hold benches, and the four own checks. It left out
sram:spec:slice_access, because the specification has no such row yet and
signoff refuses a pending row under which nothing fails. The slice's access
row comes with the slice, and until then the slice stands open as
capsa:cell:sram16_slice.

Step 3 dropped the twelve stability rows of the specification, which are
met now, and the rows of the SNM proof, the butterfly, N-curve and write-trip
benches and the Monte Carlo make target, which are built. The crossings row
stays open, narrowed to the periphery and the tile, because ``make
crossings`` covers the bit cell only.

The sizing study kept leak0_ratio open with its best figure and its three
records, and added the two planted faults, sram:faults:weak_access_min_length
and sram:faults:weak_pulldown_narrow, as the locked list allows for a fault
that no sound cell fails. Their reasons give the figures. It dropped the
project's rows of the same two faults, which are planted now.

The array step took the lock again. The locked limits file now names the
three records of leak0_ratio in the row's ``out_of_reach`` key, so the row
capsa:tool:leak0_out_of_reach, which stood for that gap, is dropped, and
sram:spec:leak0_ratio quotes its best figure and names the three attempts.
The locked goal cell_area_ratio is now bounded at 1.3, and the drawn cells
give 1.348, so sram:goals:cell_area_ratio stands with that figure. The
locked list now asks for each missed stretch row under capsa:stretch:, so
capsa:stretch:leak1_ratio stands with its figure of 3.15 and
capsa:stretch:offset_sigma as not measured. The list left out
sram:spec:slice_access and sram:faults:decap_removed, under which nothing
fails yet, and capsa:bench:mc_make_target, which is built. The step dropped
capsa:cell:array, capsa:study:trial_array_timing and capsa:study:rc_artifacts,
which are done (Bit-cell array and Budget).

The primitives step dropped the rows of GuardRing, DecapArray, MatchedPair
and their samples, which are signed off now, and capsa:fault:poly_spacing_cut,
which signoff's faults check catches. It narrowed
capsa:check:guard_ring_continuity to the sense amplifier's ring, since the
check runs on the GuardRing sample in ``make test``. The lock had gained no
row since the array step.

The periphery step dropped capsa:cell:precharge and capsa:cell:write_driver,
which are signed off with their benches. The write driver reads DIN only
through its register. The WE register and the control cell that make WEN
stand under capsa:cell:control, and the setup and hold times under
capsa:bench:setup_hold.

The sense-amplifier step dropped capsa:cell:sense_amp, which is signed off
with its read bench, capsa:bench:offset, which runs now,
capsa:fault:guard_ring_broken, which signoff's faults check catches, and
capsa:check:guard_ring_continuity, which runs on both rings in ``make
test``. It narrowed
capsa:stretch:offset_sigma to its figure, 18.38 mV against 10 mV in the
signoff run of ``make test``. Blocking
sense enable during writes, which the dropped row named, is the control
cell's, and stands under capsa:cell:control.

The row-decoder step dropped capsa:cell:row_decoder, which is signed off
with its bench, and capsa:bench:decoder, which runs now at every corner with
its two faults. The row-order check on the tile stays open as
capsa:check:row_order, and the registers' setup and hold times under
capsa:bench:setup_hold.

Own checks after signoff
========================

After ``signoff run``, ``make test`` writes the offset bound (Sense
amplifier, section Upper bound of the offset) and runs six checks of the
project's own. Each fails when its input is missing or can't be read.

.. list-table:: Own checks
   :header-rows: 1

   * - Check
     - What it compares
   * - ``scripts/area_check.py``
     - Each cell's area_um2 against a hand calculation from the core and
       strap pitches
   * - ``scripts/leakage_proof.py``
     - Each .op leakage figure of the leakage bench on the extracted cells
       against the average of a long .tran at the same bias, and the run's
       ratios against signoff's (Leakage bench, section Leakage proof)
   * - ``scripts/snm_proof.py``
     - Each butterfly's stable and metastable points against the N-curve's
       zero crossings at every corner of the butterfly rows, each lobe with
       an SNM against its SVNM, and each SNM against signoff's figure
       (Stability benches, section SNM proof)
   * - ``scripts/bitline_hand_check.py``
     - The zero read's bit-line delay of the array read bench at tt against
       a hand calculation from the cell's read current and the bit line's
       extracted capacitance (Bit-cell array, section Bit-line delay against
       a hand calculation)
   * - ``scripts/guard_ring_check.py``
     - The Activ and the Metal1 of the rings in sample_guard_ring and in
       sense_amp, each of which must form one closed loop (Primitives,
       section Continuity check, and Sense amplifier, section Layout)
   * - ``scripts/wide_space_check.py``
     - The space beside every Metal1 line wider than 0.3 um against the
       kit's rule M1.e, 0.22 um, and beside every Metal2 to Metal5 line
       wider than 0.39 um against Mn.e, 0.24 um, where the two run side by
       side for more than 1 um, in the cell that each merged GDS that
       signoff judges is named after. It
       stands in for those rules, which the DRC run by signoff did not
       report on sample_column_pair with its write driver's and
       precharge-equaliser's rails 0.21 um apart. The check flattens the
       cell and measures a wide line against its neighbours without
       shielding, and it counts a notch inside one polygon as a space
       (Column periphery, section The sample)

Run time
========

The whole ``signoff run signoff/sram.toml`` was timed pinned to two cores with
``taskset -c 0,1``, twice in a row at each step.

.. list-table:: Sign-off run time on two cores
   :header-rows: 1

   * - Step and tree
     - Run
     - Wall
     - User
     - Verdict
   * - 1, commit 78fbf53
     - First
     - 13.9 s
     - 16.7 s
     - SIGNOFF OPEN
   * - 1, commit 78fbf53
     - Second
     - 10.9 s
     - 15.0 s
     - SIGNOFF OPEN
   * - 2, commit 139af81
     - First
     - 9.4 s
     - 13.0 s
     - SIGNOFF OPEN
   * - 2, commit 139af81
     - Second
     - 9.4 s
     - 12.8 s
     - SIGNOFF OPEN
   * - 3, commit 66a14af
     - First
     - 42.8 s
     - 77.8 s
     - SIGNOFF OPEN
   * - 3, commit 66a14af
     - Second
     - 35.7 s
     - 64.1 s
     - SIGNOFF OPEN
   * - Final sizes, commit 56f9762
     - First
     - 36.9 s
     - 62.8 s
     - SIGNOFF OPEN
   * - Final sizes, commit 56f9762
     - Second
     - 36.8 s
     - 61.8 s
     - SIGNOFF OPEN
   * - Array, commit e922546
     - First
     - 123.2 s
     - 215.9 s
     - SIGNOFF OPEN
   * - Array, commit e922546
     - Second
     - 121.4 s
     - 213.3 s
     - SIGNOFF OPEN
   * - Primitives, commit a754274
     - First
     - 176.8 s
     - 261.1 s
     - SIGNOFF OPEN
   * - Primitives, commit a754274
     - Second
     - 165.2 s
     - 243.4 s
     - SIGNOFF OPEN
   * - Periphery, commit bbc6a26
     - First
     - 153.9 s
     - 268.2 s
     - SIGNOFF OPEN
   * - Periphery, commit bbc6a26
     - Second
     - 153.8 s
     - 262.3 s
     - SIGNOFF OPEN
   * - Sense amplifier, commit 22432d2
     - First
     - 657.6 s
     - 1259.6 s
     - SIGNOFF OPEN
   * - Sense amplifier, commit 22432d2
     - Second
     - 649.7 s
     - 1235.6 s
     - SIGNOFF OPEN
   * - Row decoder, commit 992b584
     - First
     - 1036.6 s
     - 1950.4 s
     - SIGNOFF OPEN
   * - Row decoder, commit 992b584
     - Second
     - 987.6 s
     - 1849.3 s
     - SIGNOFF OPEN

The run of step 2 holds DRC, LVS, extraction and LEF of the two bit cells and
one leakage bench at tt_hot, which takes about 1 s. The run of step 3 adds the
butterfly and write-trip benches at seven corners and 40 mismatch samples
each, 94 ngspice runs of about half a second, which take most of the added
26 to 33 s. The run on the final sizes adds the two fault entries, each a
copy of the project rebuilt and run on its row, which took 4 s in ``make
test``. The array step adds array16's DRC, LVS and C-only extraction and
its read bench at seven corners, about 14 s of one core each, which take
most of the added 150 core seconds. No tile bench is simulated yet. The
Budget guide estimates the run once the tile lands.

The primitives step adds the five samples' DRC, LVS, extraction and LEF and
the poly_spacing_cut fault. While both of its runs took place, the sizing
study ran on four other cores of the same machine, which shares the memory
and disk with the pinned cores, so its wall times are the least reliable of
the table. The periphery step adds flip_flop, precharge, write_driver and
sample_column_pair, and the precharge and write benches at seven corners,
14 ngspice runs. Its runs took place with the
same study on four other cores. The sense-amplifier step adds sense_amp's
DRC, LVS, extraction and LEF, the read bench at seven corners, the offset
bench over 40 mismatch samples of 14 transients each, the guard_ring_broken
fault, and the larger input pair as the load of the precharge and write
benches. The offset bench's 560 transients are most of the added
simulation, though the benches were not timed apart. Both of its runs took place while ``.ci/run`` ran on a clean clone
on four other cores. The own checks and the unit tests, which ``make test``
runs besides signoff, were not timed apart.

The row-decoder step adds row_decoder's DRC, LVS, C-only extraction and LEF,
the decoder bench at seven corners, and the faults wordlines_swapped and
predecoder_miswired, each a copy of the project rebuilt and its bench rerun at
seven corners. In the runs, spec took 774 s and 722 s and faults 262 s and
264 s, against the sense-amplifier step's total of about 650 s. The first run
shared the machine with ``.ci/run`` on a clean clone on cores 0 to 3 for all
of its time, the second for its first 13 minutes. The runs used the build of
``make test`` on the tree of that commit.

Time of make test on two cores
------------------------------

``.ci/run``, which runs ``make test`` after checking the tools, was timed on a
clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1``.
The runs of commits 334d48e, f9c77c1 and 996bdc3 had the eight-core machine
to themselves. What else ran beside the run of commit c71a771 is not recorded. The first row is the run before
the repairs and the time-step study, and the second the run after them
(Budget guide, section Time steps of the benches). The benches of commit
c71a771 ran at the same steps as those of commit ea84a82, which the study
took as its reference.

.. list-table:: .ci/run on a clean clone, two cores
   :header-rows: 1

   * - Commit
     - Wall
     - User
     - pytest
     - spec
     - faults
     - Verdict
   * - c71a771
     - 23 min 38 s
     - 2,413 s
     - 188 s
     - 849 s
     - 290 s
     - SIGNOFF OPEN
   * - 334d48e
     - 6 min 34 s
     - 628 s
     - 51 s
     - 188 s
     - 114 s
     - SIGNOFF OPEN
   * - f9c77c1
     - 7 min 11 s
     - 693 s
     - 68 s
     - 207 s
     - 120 s
     - SIGNOFF OPEN
   * - c29cf1a
     - 12 min 23 s
     - 1,279 s
     - 78 s
     - 472 s
     - 148 s
     - SIGNOFF OPEN
   * - 996bdc3
     - 10 min 28 s
     - 1,035 s
     - 90 s
     - 348 s
     - 137 s
     - SIGNOFF OPEN

The pytest, spec and faults columns are wall times, pytest's as it printed
them and the others as signoff printed them. The run of commit 334d48e also
took 17 s for DRC, 12 s for LVS and 12 s for extraction. Commit f9c77c1 adds
the sense stack, the tile's floor plan and its trials, which CI builds only
in pytest, and 69 tests. Commit c29cf1a draws the two-stage sense amplifier,
whose offset bench costs about twice the single latch's, and runs the second
offset row. Its run shared the machine with a 1,000-sample offset run on the
other six cores. Commit 996bdc3 moves the offset bench to a 10 ps step, and
its run had the machine to itself. 