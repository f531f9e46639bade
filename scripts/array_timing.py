"""Time the array read bench on one thread.

    python scripts/array_timing.py [--folder build/timing] [--repeats 2]

Runs the arrayread bench at tt through `signoff sim` on the schematic of
array16, on its C-only extraction and on its RC extraction, then runs
ngspice again on each prepared deck on one thread and prints the wall time
of the run, ngspice's own time of the transient analysis, and that time per
simulated ns. Also counts the devices, resistors, capacitors and nodes of
each netlist, and the resistors on VSS, those of 10 kohm and more, and the
largest.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from capsa import spice  # noqa: E402

# Netlists timed, with the parasitics of each configuration
VARIANTS = (("schematic", None), ("c", "c"), ("rc", "rc"))

# Resistors from this value up count as large, in ohm
LARGE_OHMS = 1e4

CONFIG = """# Configuration for timing the array read bench; written by scripts/array_timing.py
include = "signoff/sram.limits.toml"
name = "timing_{parasitics}"

[library]
cells = ["array16"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"
parasitics = "{parasitics}"

[[bench]]
name = "arrayread"
deck = "benches/array_read.sp"
"""

TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)n\s*$", re.MULTILINE)
TRANSIENT_TIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.MULTILINE)
TIME_POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE)


class TimingError(RuntimeError):
    """A run that failed or a deck that can't be timed."""


def prepare(variant: str, parasitics: str | None, folder: Path) -> Path:
    """Run the bench once through signoff sim and return its run folder."""
    if parasitics is None:
        config = Path("signoff/sram.toml")
        command = ["signoff", "sim", str(config), "arrayread", "--corner", "tt", "--schematic"]
        name = "sram"
    else:
        config = folder / f"{parasitics}.toml"
        config.write_text(CONFIG.format(parasitics=parasitics))
        command = ["signoff", "sim", str(config.relative_to(REPO)), "arrayread", "--corner", "tt"]
        name = f"timing_{parasitics}"
    print(f"array_timing: {variant}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    if result.returncode != 0 or "delay1_ps=" not in result.stdout:
        raise TimingError(f"{variant}: signoff sim failed:\n{result.stdout}\n{result.stderr}")
    run = REPO / "build" / "signoff" / f"{name}.sim.arrayread" / "spec" / "arrayread" / "tt"
    if not (run / "run.sp").is_file():
        raise TimingError(f"{variant}: no deck in {run}")
    return run


def counts(run: Path, top: str = "array16") -> dict:
    """Devices, resistors, capacitors and nodes of the array, flattened from the cells the deck includes."""
    subcircuits = {}
    current = None
    for line in (run / "cells.spice").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subcircuits[current] = {"ports": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(fields)
    if top not in subcircuits:
        raise TimingError(f"{run / 'cells.spice'}: no subcircuit {top}")
    totals = {"devices": 0, "resistors": 0, "capacitors": 0, "vss_resistors": 0, "vss_large": 0, "vss_largest": 0.0}
    nodes = set()

    # Walk the hierarchy, naming inner nets by their instance path
    def walk(name: str, mapping: dict, path: str) -> None:
        for fields in subcircuits[name]["lines"]:
            kind = fields[0][0].upper()
            words = [field for field in fields[1:] if "=" not in field]
            if kind == "X" and words[-1] in subcircuits:
                child = subcircuits[words[-1]]
                inner = {port: mapping.get(net, f"{path}{net}") for port, net in zip(child["ports"], words[:-1])}
                walk(words[-1], inner, f"{path}{fields[0]}.")
                continue
            terminals = words[:4] if kind == "X" else words[:2]
            nodes.update(mapping.get(net, f"{path}{net}") for net in terminals)
            key = {"X": "devices", "R": "resistors", "C": "capacitors"}.get(kind)
            if key is None:
                raise TimingError(f"{run / 'cells.spice'}: can't count {' '.join(fields)}")
            totals[key] += 1

            # Count the VSS resistors, whose pieces are named VSS__something
            if kind == "R" and all(is_vss(mapping.get(net, net)) for net in terminals):
                try:
                    ohms = spice.number(words[2], f"{run / 'cells.spice'} {fields[0]}")
                except spice.SimulationError as error:
                    raise TimingError(str(error)) from error
                totals["vss_resistors"] += 1
                totals["vss_large"] += ohms >= LARGE_OHMS
                totals["vss_largest"] = max(totals["vss_largest"], ohms)

    walk(top, {port: port for port in subcircuits[top]["ports"]}, "")
    return {**totals, "nodes": len(nodes)}


def is_vss(net: str) -> bool:
    return net == "VSS" or net.startswith("VSS__")


def timed_deck(deck: str, path: Path) -> str:
    """The deck with ngspice's own count of the transient after its one tran line."""
    if len(TRAN.findall(deck)) != 1:
        raise TimingError(f"{path}: expected one tran line")
    return TRAN.sub(lambda match: f"{match.group(0)}\nrusage trantime tranpoints", deck)


def read_rusage(output: str, path: Path) -> tuple[float, int]:
    """Seconds of transient analysis and time points, as ngspice printed them."""
    seconds, points = TRANSIENT_TIME.findall(output), TIME_POINTS.findall(output)
    if len(seconds) != 1 or len(points) != 1:
        raise TimingError(f"{path}: ngspice printed no single transient time and point count")
    try:
        return float(seconds[0]), int(points[0])
    except ValueError as error:
        raise TimingError(f"{path}: transient time {seconds[0]!r} is not a number") from error


def timed_run(run: Path) -> dict:
    """Wall time, transient time and time points of one ngspice run of the deck on one thread."""
    deck = run / "run.sp"
    path = run / "timing.sp"
    path.write_text(timed_deck(deck.read_text(), deck))

    # Load the kit's compiled models as signoff's own run does, on one thread
    spice.write_spiceinit(run)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=spice.KIT)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run, capture_output=True, text=True, env=environment)
    wall = time.perf_counter() - start
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Simulation executed" not in output:
        raise TimingError(f"{path}: ngspice failed:\n{output[-2000:]}")

    # Refuse a run that printed no delay
    if "delay1_ps" not in output:
        raise TimingError(f"{path}: the run printed no delay")
    seconds, points = read_rusage(output, path)
    return {"wall": wall, "transient": seconds, "points": points}


def full_stop(run: Path) -> float:
    matches = TRAN.findall((run / "run.sp").read_text())
    if len(matches) != 1:
        raise TimingError(f"{run / 'run.sp'}: expected one tran line")
    return float(matches[0][1])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=REPO / "build" / "timing")
    parser.add_argument("--repeats", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.repeats < 1:
        parser.error("--repeats must be at least 1")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    folder = arguments.folder.resolve()

    # Prepare each netlist's deck through signoff
    runs = {variant: prepare(variant, parasitics, folder) for variant, parasitics in VARIANTS}

    # Time each deck on one thread
    rows = []
    for variant, _ in VARIANTS:
        run = runs[variant]
        stop = full_stop(run)
        repeats = []
        for repeat in range(arguments.repeats):
            repeats.append(timed_run(run))
            last = repeats[-1]
            print(f"array_timing: {variant} run {repeat + 1}: {last['wall']:.1f} s wall, {last['transient']:.2f} s of transient over {stop:g} ns and {last['points']} points, {last['transient'] / stop:.2f} s per ns", flush=True)
        rows.append((variant, counts(run), stop, repeats))

    # Print the table
    print("variant,devices,nodes,resistors,capacitors,vss_resistors,vss_large,vss_largest_ohm,wall_s,transient_s,seconds_per_ns")
    for variant, figures, stop, repeats in rows:
        counted = ",".join(str(figures[key]) for key in ("devices", "nodes", "resistors", "capacitors", "vss_resistors", "vss_large"))
        wall = "/".join(f"{entry['wall']:.1f}" for entry in repeats)
        transient = "/".join(f"{entry['transient']:.2f}" for entry in repeats)
        per_ns = "/".join(f"{entry['transient'] / stop:.2f}" for entry in repeats)
        print(f"{variant},{counted},{figures['vss_largest']:.3g},{wall},{transient},{per_ns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, spice.SimulationError) as error:
        print(f"array_timing: {error}", file=sys.stderr)
        sys.exit(1)
