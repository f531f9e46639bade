"""Time the read bench of the trial tile or the slice on one thread.

    python scripts/tile_timing.py [--trial tile|slice] [--folder build/timing/TRIAL]

Runs the trial's read bench at tt through `signoff sim`, the tileread bench
on the C-only extraction of sram16_trial or the sliceread bench on the RC
extraction of sram16_slice_trial. Then it runs ngspice again on the prepared
deck on one thread, once at the generator's time step and once at the 5 ps
reference step. For each it prints the nodes, devices, resistors and
capacitors of the trial, ngspice's own time of the transient analysis, the
simulated ns and that time per simulated ns, and every figure of the bench.
Fails when a figure moves by more than 1% between the two steps, or when a
run fails or leaves a figure out.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "scripts"))

import array_timing  # noqa: E402
import tile_read_deck  # noqa: E402
from capsa import spice  # noqa: E402

TimingError = array_timing.TimingError

# Extraction of each trial, as signoff/trial.toml checks it
PARASITICS = {"tile": "c", "slice": "rc"}

# Reference time step in ps, against which the generator's step is held
REFERENCE_STEP = 5

# A figure that moves by more than this share of its reference value fails
LIMIT = 0.01

# Allow for rounding, so that a move of exactly 1% holds
ROUNDING = 1e-9

CONFIG = """# Configuration for timing the {name} read bench; written by scripts/tile_timing.py
include = "signoff/sram.limits.toml"
name = "timing_{name}"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"
parasitics = "{parasitics}"

[[bench]]
name = "{bench}"
deck = "{deck}"
"""

TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)n\s+0\s+(\S+)\s*$", re.MULTILINE)


def configuration(trial: tile_read_deck.Trial) -> str:
    """The scratch configuration of one bench on the trial's own extraction."""
    deck = trial.deck.relative_to(tile_read_deck.REPO)
    return CONFIG.format(name=trial.name, cell=trial.cell, parasitics=PARASITICS[trial.name], bench=trial.bench, deck=deck)


def prepare(folder: Path, trial: tile_read_deck.Trial) -> Path:
    """Run the bench once through signoff sim and return its run folder."""
    config = folder / f"{trial.name}.toml"
    config.write_text(configuration(trial))
    out = folder / "signoff"
    command = ["signoff", "sim", str(config.relative_to(REPO)), trial.bench, "--corner", "tt", "-j", "1", "--out", str(out.relative_to(REPO))]
    print(f"tile_timing: {' '.join(command)}", flush=True)
    environment = dict(os.environ, PDK=spice.KIT)
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise TimingError(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    run = out / "spec" / trial.bench / "tt"
    if not (run / "run.sp").is_file():
        raise TimingError(f"no deck in {run}")
    return run


def with_step(deck: str, step: int, path: Path) -> str:
    """The deck at a print step and largest step of step ps, with ngspice's own count of the transient."""
    matches = TRAN.findall(deck)
    if len(matches) != 1:
        raise TimingError(f"{path}: expected one tran line with a largest step")
    line = f"tran {step}p {matches[0][1]}n 0 {step}p\nrusage trantime tranpoints"
    return TRAN.sub(lambda match: line, deck)


def stop_ns(deck: str, path: Path) -> float:
    matches = TRAN.findall(deck)
    if len(matches) != 1:
        raise TimingError(f"{path}: expected one tran line with a largest step")
    return spice.number(matches[0][1], f"{path} tran stop")


def read_figures(output: str, names: list[str], where: str) -> dict:
    """Each named figure, printed once as a finite number."""
    try:
        return spice.values(output, names)
    except spice.SimulationError as error:
        raise TimingError(f"{where}: {error}") from error


def timed_run(prepared: Path, folder: Path, step: int, trial: tile_read_deck.Trial) -> dict:
    """Transient time, points and figures of one ngspice run of the prepared deck on one thread."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(prepared, folder)
    deck = folder / "run.sp"
    path = folder / "timing.sp"
    text = deck.read_text()
    path.write_text(with_step(text, step, deck))

    # Load the kit's compiled models as signoff's own run does, on one thread
    spice.write_spiceinit(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=spice.KIT)
    print(f"tile_timing: {step} ps: ngspice -b {path}", flush=True)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    wall = time.perf_counter() - start
    output = result.stdout + result.stderr
    (folder / "timing.log").write_text(output)

    # Refuse a failed run, and one that printed an error
    errors = [line for line in output.splitlines() if spice.ERROR_LINE.match(line)]
    if result.returncode != 0 or "Simulation executed" not in output or errors:
        raise TimingError(f"{path}: ngspice failed, see {folder / 'timing.log'}")
    seconds, points = array_timing.read_rusage(output, path)
    figures = read_figures(output, tile_read_deck.figures(trial), str(path))
    return {"step": step, "wall": wall, "transient": seconds, "points": points, "stop": stop_ns(text, deck), "figures": figures}


def change(reference: float, value: float) -> float:
    """Relative move of a figure from its reference, infinite where a zero moved."""
    if reference == 0:
        return 0.0 if value == 0 else math.inf
    return abs(value - reference) / abs(reference)


def holds(moved: float) -> bool:
    return moved <= LIMIT + ROUNDING


def largest_change(reference: dict, figures: dict) -> tuple[str, float]:
    """The figure that moved most from the reference, the first by name among equals."""
    missing = sorted(set(reference) ^ set(figures))
    if missing:
        raise TimingError(f"figures {', '.join(missing)} are in one run only")
    changes = {name: change(reference[name], figures[name]) for name in sorted(reference)}
    return max(changes.items(), key=lambda item: item[1])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trial", choices=[trial.name for trial in tile_read_deck.TRIALS], default="tile")
    parser.add_argument("--folder", type=Path, help="run folder, build/timing/TRIAL unless given")
    arguments = parser.parse_args(argv)
    trial = next(trial for trial in tile_read_deck.TRIALS if trial.name == arguments.trial)
    folder = (arguments.folder or REPO / "build" / "timing" / trial.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Prepare the deck through signoff, and count the trial it holds
    prepared = prepare(folder, trial)
    counted = array_timing.counts(prepared, trial.cell)

    # Run it at the generator's step and at the reference step
    runs = []
    for step in (tile_read_deck.STEP, REFERENCE_STEP):
        run = timed_run(prepared, folder / f"step_{step}p", step, trial)
        runs.append(run)
        print(f"tile_timing: {step} ps: {run['transient']:.2f} s of transient over {run['stop']:g} ns and {run['points']} points, {run['transient'] / run['stop']:.2f} s per ns, {run['wall']:.1f} s wall", flush=True)

    # Print the cost of each run
    print("step_ps,nodes,devices,resistors,capacitors,transient_s,simulated_ns,seconds_per_ns,points,wall_s")
    for run in runs:
        print(f"{run['step']},{counted['nodes']},{counted['devices']},{counted['resistors']},{counted['capacitors']},{run['transient']:.2f},{run['stop']:g},{run['transient'] / run['stop']:.2f},{run['points']},{run['wall']:.1f}")

    # Print every figure at both steps
    chosen, reference = runs
    print(f"figure,at_{chosen['step']}p,at_{reference['step']}p,change_percent")
    for name in tile_read_deck.figures(trial):
        moved = change(reference["figures"][name], chosen["figures"][name])
        print(f"{name},{chosen['figures'][name]:.6g},{reference['figures'][name]:.6g},{100 * moved:.3f}")

    # Hold every figure to 1% of the reference
    name, moved = largest_change(reference["figures"], chosen["figures"])
    if not holds(moved):
        print(f"tile_timing: {name} moved {100 * moved:.3f}% between {chosen['step']} ps and {reference['step']} ps, more than {100 * LIMIT:g}%", file=sys.stderr)
        return 1
    print(f"tile_timing: every figure held to {100 * LIMIT:g}% between {chosen['step']} ps and {reference['step']} ps; the largest move is {name}, {100 * moved:.3f}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, spice.SimulationError) as error:
        print(f"tile_timing: {error}", file=sys.stderr)
        sys.exit(1)
