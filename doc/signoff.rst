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
       subcircuit and its LEF from build/, extracted with RC parasitics
   * - Rebuilt views
     - The SPICE and LEF views under views/, compared with the fresh build
   * - Benches and faults
     - None yet. The stability and leakage benches and the cell faults come
       with later build steps.

Open items
==========

``signoff/pending`` starts as a copy of the locked list. It may lose rows, and
gain only rows whose reason starts with 'tool:'. It has none of those. Step 1
dropped the rows of MosArray, TapStrap, bitcell_sym, bitcell_asym and the goal
cell_area_ratio, which are built or computed now, and the three rows of
planted faults, under which nothing fails while no fault is planted. The
faults themselves stay open as rows of the project's own.

Run time
========

The whole ``signoff run signoff/sram.toml`` was timed pinned to two cores with
``taskset -c 0,1``, on the tree of commit 78fbf53, twice in a row.

.. list-table:: Sign-off run time on two cores
   :header-rows: 1

   * - Run
     - Wall
     - User
     - Verdict
   * - First
     - 13.9 s
     - 16.7 s
     - SIGNOFF OPEN
   * - Second
     - 10.9 s
     - 15.0 s
     - SIGNOFF OPEN

The run holds DRC, LVS, extraction and LEF of the two bit cells. No bench is
simulated yet, so the figure says nothing about the budget of the benches of
later steps. The whole of ``.ci/run`` on a clean clone, with the package
install, took 18 s of wall time on this machine without pinning.
