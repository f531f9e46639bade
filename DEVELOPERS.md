# Capsa developers

Capsa is a Python library of typed layout primitives for IHP SG13G2 and the memory blocks built from them, for a memory-IP group whose chips put small SRAMs beside busy logic. Each primitive is a dataclass that writes a SPICE subcircuit, a GDS cell through klayout.db (one cell per file, merged by make) and a LEF. The first block is a 16x16 asymmetric-cell SRAM tile with a dummy-bitline self-timed read, signed off over corners and mismatch. The plan, its review, the planning notes and the source papers are in ../shared, and the specification is the locked signoff/sram.limits.toml.

## How work is done
- `issues` lists the issues. Take one at a time, in order, and stop once .ci/run is green on a clean clone. Where an issue is silent, build what a circuit designer using this library would expect.
- Size work to the issue. While a flow runs, go on with other parts of the issue.
- CI runs .ci/run on a clean clone with CI=true and an empty HOME. It installs all that it uses, calls the README's test command, and ends within 60 minutes.

## The field
- Judge the work as a circuit designer would: blocks that meet the written specification over corners and mismatch, are clean in DRC and LVS, and still work after extraction.
- Grow by more blocks, benches, corners, sizes and views, not by machinery.
- Draw your own circuits. No kit macro is copied, only processes under PDK_ROOT are used, and no ideal element stays in a signed-off block.
- Write as the field does: SPICE, ngspice control scripts, KLayout Python or Magic Tcl, Makefiles.
- Commit sources, small views, datasheets and short reports, never GDS, waveforms or extraction output.
- A limit never changes, no rule is waived, and no server is built.
- Put no m= on a subcircuit of your own, since ngspice can drop it. Repeat the instance.

## Sign-off
- `signoff` is the project's sign-off. Read `signoff help`. The project does not write, wrap, copy, audit or test the checks that it makes.
- Only a last line of SIGNOFF PASS is signed off.
- Where the command itself is wrong or can't serve the design, the item stays open in a pending row whose reason starts with 'tool:', the smallest own check stands in, and work goes on. The command is never edited or worked round by weakening the design.
- Copy the lock with `rsync -rl --exclude pending ../shared/lock/ .`. CI never names ../shared, because `signoff run` compares the lock itself.

## Registries
- Ask a registry only for packages that the project imports, never for another project's source or test data.
- What was refused is not asked for again by another name, route or site.

## Rules of the work
- Don't compile with -march=native. $PYTHON_EXE has the klayout module. The flow's `make lvs` fails as installed.
- A figure not yet met stays in signoff/pending, which CI prints. Nothing else may be skipped, and no release is cut while it holds a row. It also holds every row, cell and fault of the specification not built yet. A row once met is removed, so a miss then fails CI. A row that analysis and three recorded attempts show out of reach stays printed as unmet, with its best figure.
- One run folder per worker, one thread per ngspice run, fixed seeds, limits by count and not by seconds. Commit every fixture.
- Name no process or kit that isn't on this machine, in tests either. A test of a wrong kit name uses the made-up name nokit.
- A check or measurement that the project writes is product code, with short tests: a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail.
- Each kind of reported figure that signoff does not re-simulate is compared, at one point, with a hand calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge or sense.
- A design is never made weaker so that a fault gets caught. A new gate or planted fault comes with the part it guards, not before. No gate is eased and no limit of the specification is eased.
- A planted bug is a patch that the test applies to a copy, never a switch in the product. Its first lines say it is a deliberate test bug.
- A test case that fails stays in, as a listed miss that doesn't fail CI, and is never swapped for one that passes.
- Nothing that gates CI is chosen by the commit's hash or count. The gate runs a fixed list of faults on every design.
- A check that can't run fails. A missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip.
- Reports, comments and docs say what was run or read and what wasn't. Words like 'reviewed', 'verified', 'held out' or 'covered by another test' stand only where that was done in full. A skipped, waived or unmet check is written down plainly, with its reason. A figure in the docs names the run that made it.
- Project files speak in the project's own terms. Cite a document by title and section, never by file name or number.
- Everything is in English. Generated files are committed with their generator and say so.
- Keep test inputs written here in tests/cases/ and files from elsewhere in tests/fixtures/.

## Style
Code and documents read as if a chip team wrote them for its members. A source file begins with a title a few words long. Each small step has a short comment above it that begins with a verb, and most comments are bare labels of two to five words without a period. Explain only what an experienced engineer would not expect (a hazard, a workaround, an unusual value) in a plain sentence or two. Use whole words in new names, and blank lines between steps. Tests and scripts report progress as they run. Documents are brief user guides that address the reader as "you", begin with the design, cover normal operation before special cases, and put ports and results in tables. Avoid stringing facts along with dashes, colons or semicolons. Make up no author, date, review or experiment, and leave no dead code or fake TODO. A good model is a generator whose layout method reads as named steps (place devices, connect poly, route supplies, add boundary) over explicit, typed parameters, with no global options.
