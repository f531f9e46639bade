# Capsa

Capsa is a Python library of typed layout primitives for the IHP SG13G2 kit and of the memory blocks built from them, for chips that put small SRAMs beside busy logic. Each primitive and cell is a dataclass that writes a SPICE subcircuit, a GDS cell drawn through klayout.db and a LEF abstract from one set of parameters. Every cell is written to its own GDS file, and make merges the files of a block into one hierarchy.

The first block is a 16x16 SRAM tile of asymmetric cells with a self-timed read from a dummy bit line. Built so far are the five primitives, the hand sizing, the sizing study, the benches in the table below, and these cells, each of which passes DRC, LVS and extraction in `signoff run signoff/sram.toml`:

- the bit cells bitcell_sym and bitcell_asym at their final sizes
- the dummy cells bitcell_asym_zero and bitcell_asym_one, the asymmetric core wired to hold one value
- one sample of each primitive: sample_mos_array, sample_tap_strap, sample_guard_ring, sample_matched_pair and sample_decap_array
- the tile's bit-cell array array16
- the dummy column's cores array_dummy
- the dummy column's periphery dummy_column, whose timing bench is not written yet
- the flip-flop flip_flop, the tile's register
- the precharge-equaliser precharge and the write driver write_driver under each column, and the two-column sample sample_column_pair
- the two-stage latch sense amplifier sense_amp in its guard ring
- the row decoder row_decoder with its address registers

The run as a whole ends in SIGNOFF OPEN, because the tile and the rows in signoff/pending are still open.

## What is built

| Part | Kind | State |
|---|---|---|
| MosArray | primitive | Signed off inside both bit cells and on its own in sample_mos_array |
| TapStrap | primitive | Signed off inside both bit cells and on its own in sample_tap_strap |
| GuardRing | primitive | Signed off in sample_guard_ring, a substrate ring round the sense amplifier's input pair |
| DecapArray | primitive | Signed off in sample_decap_array, the tile's PMOS decap unit. Its capacitance per area is written to the Primitives guide from an ngspice run and checked against the gate oxide capacitance. |
| MatchedPair | primitive | Signed off in sample_matched_pair, the sense amplifier's bit-line input pair with dummies |
| guard-ring continuity | own check | The ring's Activ and Metal1 each form one closed loop, run on sample_guard_ring and on the sense amplifier's ring. The fault guard_ring_broken cuts a gap in a copy and the check catches it. |
| wide-line spacing | own check | The space beside every Metal1 line wider than 0.3 um against the kit's M1.e, and beside every Metal2 to Metal5 line wider than 0.39 um against Mn.e, over runs longer than 1 um, on every merged GDS that signoff judges. It stands in for those rules, which the DRC run by signoff did not report on sample_column_pair. The fault write_driver_rail_close draws the column pair's rails 0.21 um apart in a copy and the check catches it. |
| bitcell_sym | cell | Passes DRC, LVS, extraction and LEF in signoff. The frozen reference, the smallest symmetric cell that meets the stability rows. |
| bitcell_asym | cell | Passes DRC, LVS, extraction and LEF in signoff, at the final sizes of the sizing study |
| bitcell_asym_zero, bitcell_asym_one | cell | The asymmetric core wired by one via to hold a zero or a one, the dummy column's reference and timing cells. Each passes DRC, LVS, extraction and LEF in signoff. |
| BitcellArray | array generator | Tiles a core into rows and mirrored columns with tap straps and a VDD bus |
| array16 | cell | The 16 by 17 array of the asymmetric core that the array read bench times, 16 data columns and one column of data cores where the dummy column stands. Passes DRC, LVS and extraction in signoff. |
| array_dummy | cell | The dummy column's cores, a reference column wired to a zero and a timing column wired to a one, 16 rows at the array's pitch. Passes DRC, LVS and extraction in signoff. The tile's floor plan wires the same two columns after its 16 data columns. |
| dummy_column | cell | The dummy column's periphery in its slot of the tile: the precharge-equalisers of the reference and timing columns, D and DB out to the sense stacks' rows, and the threshold inverter on the timing line. Passes DRC, LVS, extraction and LEF in signoff. Its timing bench is not written yet. |
| flip_flop | cell | The static master-slave register of the tile, one column wide. Passes DRC, LVS, extraction and LEF in signoff. |
| precharge | cell | Two PMOS pull-ups and an equaliser under each column. Passes DRC, LVS, extraction and LEF in signoff. |
| write_driver | cell | The DIN register and the two NMOS stacks that pull BL or BLB low while WEN is high. Passes DRC, LVS, extraction and LEF in signoff. |
| sample_column_pair | cell | Four rows of two mirrored columns with their precharge-equalisers and write drivers, to show that the cells abut. Passes DRC, LVS, extraction and LEF in signoff. |
| sense_amp | cell | The two-stage latch sense amplifier of two columns' width. Its input pair and weighted reference pair discharge two nodes that release a latch, all in a substrate guard ring, with its DOUT latch. Passes DRC, LVS, extraction and LEF in signoff. |
| row_decoder | cell | Four address registers, two 2-to-4 predecoders and sixteen NAND3 word-line drivers, each word line at its array row's height. Passes DRC, LVS, extraction and LEF in signoff. |
| decoder | bench | Steps all 16 addresses through the extracted decoder, judged by signoff at every corner on wrong rows and on the delay against its share of the cycle. The faults wordlines_swapped and predecoder_miswired each fail it. |
| precharge | bench | Restores both bit lines after a full-swing write, judged by signoff at every corner against its share of CLK low |
| write | bench | Writes each value through the registered driver with DIN changed right after the edge, judged by signoff at every corner on the writes that land and each write's time |
| sense | bench | Reads a zero, a one and a zero from bit-line ramps, judged by signoff at every corner on each decision, each delay against its share of the read access and each net input |
| offset | bench | Input-referred offset of the extracted sense amplifier over 40 mismatch samples, at tt and again at ff, 1.08 V and 85 C, the condition where it is largest. Its sigma is 8.33 mV at tt, which meets the stretch bound of 10 mV, and 11.28 mV at that crossing, which misses it, in the signoff run of `make test` of commit c29cf1a, so the crossing's stretch row stands open. |
| arrayread | bench | Bit-line delay to 100 mV for a zero and a one on rows 0 and 15 of array16, judged by signoff at every corner against its share of the read access |
| bit-line hand check | own check | The zero read's bit-line delay at tt against a hand calculation from the cell's read current and the extracted bit-line capacitance |
| capsa.sizing | hand sizing | Device models fitted from ngspice and cell leakage estimates. The ranking of sizing moves and the check of each estimate against ngspice are in capsa.study. |
| sizing study | study | Sizes both cells on the extracted candidates at every corner, the crossings and 40 mismatch samples, and writes the sizing table |
| leakage | bench | Judged by signoff at tt_hot on the extracted cells. leak0_ratio is 0.753 on the final sizes against at most 0.5, the least that the sizing study found within the stability rows, so the row stands open as out of reach. |
| leakage proof | own check | Each .op leakage of the bench agrees with a long .tran average |
| butterfly | bench | Hold and read SNM of bitcell_asym, judged by signoff at every corner of their rows and over 40 mismatch samples. Every row is met on the final sizes. |
| writetrip | bench | Write trip through BL and BLB, judged by signoff at every corner and over 40 mismatch samples. Both rows are met. |
| ncurve | bench | Zero crossings and SVNM of each state, with the word line low and high, run by the SNM proof |
| SNM proof | own check | Each butterfly's crossings match the N-curve's at every corner, and each SNM matches signoff's |

The DRC that signoff runs leaves out the antenna rules, which it does not run, and the density rules, which it runs only on cells marked for them. Neither bit cell is marked.

The tile rows of the specification are still open, because the tile and its benches are not built, and so is leak0_ratio, which is measured and missed. The faults weak_access_min_length and weak_pulldown_narrow are planted and run, and neither can fail its row on the final cell, so both stand in the pending list with their reasons. Every open row stands in signoff/pending, so a full run ends in SIGNOFF OPEN. That is not a sign-off.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every GDS, SPICE and LEF view into build/ |
| `make test` | Runs pytest, then `signoff run signoff/sram.toml`, the area hand check, the leakage proof, the offset bound, the SNM proof, the bit-line hand check, the guard-ring continuity check and the wide-line spacing check, then prints signoff/pending |
| `make sizing` | Refits the hand-sizing device models from ngspice and rewrites their tables in doc/ |
| `make study` | Sizes the reference and then the asymmetric cell on the benches, and rewrites the sizing table, its records and its tables. Not run in CI. |
| `make crossings` | Runs the butterfly and write-trip benches at three crossings of the datasheet range and rewrites their table in doc/. Not run in CI. |
| `make mc SAMPLES=N` | Runs the butterfly, write-trip and offset benches through `signoff sim` at tt with N mismatch samples, the offset without droop. Not run in CI. |
| `make plots` | Draws the butterfly and N-curve plots into build/plots, and the small butterfly of the stability guide into doc/ |
| `make pictures` | Draws the layout pictures of the primitive samples and the periphery into doc/ |
| `make tables` | Writes the result tables of the precharge, write and sense benches, the offset histogram and the offset bound into doc/ from the last `make test` |
| `make timing` | Times the array read bench on one thread on the schematic, C-only and RC netlists of array16, the tile read bench on the C-only netlist of the trial tile, and the slice read bench on the RC netlist of the slice trial, each at its step and at 5 ps. Not run in CI. |
| `make trial` | Builds the tile's floor-plan trials, sram16_trial and sram16_slice_trial, and checks them with `signoff run signoff/trial.toml --only drc,lvs,pex`. Not run in CI. |

You compare a bench's time step with its earlier deck with `python scripts/step_study.py BENCH`, which the Budget guide describes in its section Time steps of the benches. It is not run in CI.

Besides the unit tests, pytest runs pyflakes over capsa/, scripts/ and tests/, renders every guide in doc/ with docutils, and walks the imports of capsa/cells/ and capsa/primitives/. Each of these fails on any message, warning or import of capsa.sizing or capsa.study.

`make test` stops at the first step that fails. A full run ends in SIGNOFF OPEN while rows of the specification stay open, and CI passes on that verdict only because every failure is on the pending list.

After a change of sizes, run `make views` to copy the fresh SPICE and LEF views into views/. Signoff compares the committed views with the fresh build and fails when they differ.

## What you need

| Tool | Use |
|---|---|
| signoff | Judges the build. Its last line SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off. |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by signoff |
| ngspice | The benches, called by signoff, and the hand sizing and leakage proof, which run it themselves |
| IHP SG13G2 kit | Installed under the folder that PDK_ROOT names |
| Python 3.11 | `python3` with venv and pip. On first use `make` makes .venv and installs the package there with its test extra, which brings klayout.db, pytest, matplotlib, pillow, pyflakes and docutils. Set PYTHON to use an interpreter of your own instead. |

## Folders

| Folder | Contents |
|---|---|
| capsa/ | The library. Rule values in tech.py and the ngspice runner in spice.py. One module per primitive in primitives/, and one per cell in cells/ with the sizing table beside the bit cell. The hand sizing in sizing/, and the sizing study with its benches in study/. Cells and primitives import nothing from sizing/ or study/. |
| benches/ | ngspice decks that signoff runs, one per bench, and in benches/studies the decks of studies run outside CI |
| scripts/ | The GDS merge, the area hand check, the leakage and SNM proofs, the bit-line hand check, the sizing study, the crossings run, the stability plots, the array read deck's generator, the array timing, the tile and slice read decks' generator, the tile and slice timing, the timing-line study, the guard-ring continuity check, the wide-line spacing check, the decap capacitance run, the layout pictures, the precharge hand estimate, the periphery result tables, the offset estimate, the offset histogram, the offset bound, the decoder deck's generator and the time-step study |
| signoff/ | sram.toml, the locked sram.limits.toml, the pending list and the records of the leakage row's three attempts |
| views/ | Generated SPICE and LEF views of the signed-off cells, committed with their generator |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for fault patches |
| doc/ | The user guides |

## Documents

| Title | File |
|---|---|
| Primitives | doc/primitives.rst |
| Bit cells | doc/bitcell.rst |
| Hand sizing | doc/hand_sizing.rst |
| Sizing study | doc/sizing_study.rst |
| Leakage bench | doc/leakage.rst |
| Stability benches | doc/stability.rst |
| Bit-cell array | doc/array.rst |
| Column periphery | doc/column_periphery.rst |
| Precharge-equaliser | doc/precharge.rst |
| Flip-flop | doc/flip_flop.rst |
| Write driver | doc/write_driver.rst |
| Sense amplifier | doc/sense_amp.rst |
| Row decoder | doc/row_decoder.rst |
| Budget | doc/budget.rst |
| Design review | doc/design_review.rst |
| Sign-off | doc/signoff.rst |
| The sram16 tile (planned) | doc/tile_plan.rst |
| Dummy column | doc/dummy_column.rst |
