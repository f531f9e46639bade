"""Time the array read bench on one thread.

    python scripts/array_timing.py [--folder build/timing] [--repeats 2]

Runs the arrayread bench at tt through `signoff sim` on the schematic of
array16, on its C-only extraction and on its RC extraction, then runs
ngspice again on each prepared deck with the transient cut short and at
full length, on one thread, and prints the seconds per simulated ns from
the difference. Also counts the devices, resistors, capacitors and nodes
of each netlist, and the resistors on VSS, those of 10 kohm and more, and
the largest.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from capsa.sizing import spice  # noqa: E402

# Netlists timed, with the parasitics of each configuration
VARIANTS = (("schematic", None), ("c", "c"), ("rc", "rc"))

# Transient stop time in ns of the short run
SHORT_NS = 0.3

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
                ohms = spice_number(words[2], run)
                totals["vss_resistors"] += 1
                totals["vss_large"] += ohms >= LARGE_OHMS
                totals["vss_largest"] = max(totals["vss_largest"], ohms)

    walk(top, {port: port for port in subcircuits[top]["ports"]}, "")
    return {**totals, "nodes": len(nodes)}


def is_vss(net: str) -> bool:
    return net == "VSS" or net.startswith("VSS__")


def spice_number(text: str, run: Path) -> float:
    """A plain SPICE number such as 3.2e+04; Magic writes resistors so."""
    try:
        return float(text)
    except ValueError as error:
        raise TimingError(f"{run / 'cells.spice'}: resistor value {text!r} is not a plain number") from error


def cut_deck(deck: str, stop_ns: float, path: Path) -> str:
    """The deck with its one transient stopped at stop_ns."""
    if len(TRAN.findall(deck)) != 1:
        raise TimingError(f"{path}: expected one tran line")
    return TRAN.sub(lambda match: f"tran {match.group(1)} {stop_ns:g}n", deck)


def timed_run(run: Path, stop_ns: float, label: str) -> float:
    """Seconds of wall time for one ngspice run of the deck, cut at stop_ns."""
    cut = cut_deck((run / "run.sp").read_text(), stop_ns, run / "run.sp")
    path = run / f"timing_{label}.sp"
    path.write_text(cut)

    # Load the kit's compiled models as signoff's own run does
    shutil.copy(spice.kit_root() / spice.SPICEINIT, run / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=spice.KIT)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run, capture_output=True, text=True, env=environment)
    elapsed = time.perf_counter() - start
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Simulation executed" not in output:
        raise TimingError(f"{path}: ngspice failed:\n{output[-2000:]}")

    # Refuse a full run that printed no delay
    if stop_ns > SHORT_NS and "delay1_ps" not in output:
        raise TimingError(f"{path}: the full run printed no delay")
    return elapsed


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

    # Time the short and the full transient, one thread each
    rows = []
    for variant, _ in VARIANTS:
        run = runs[variant]
        stop = full_stop(run)
        rates = []
        for repeat in range(arguments.repeats):
            short = timed_run(run, SHORT_NS, "short")
            full = timed_run(run, stop, "full")
            rates.append((full - short) / (stop - SHORT_NS))
            print(f"array_timing: {variant} run {repeat + 1}: {short:.1f} s to {SHORT_NS:g} ns, {full:.1f} s to {stop:g} ns, {rates[-1]:.2f} s per ns", flush=True)
        rows.append((variant, counts(run), rates, full))

    # Print the table
    print("variant,devices,nodes,resistors,capacitors,vss_resistors,vss_large,vss_largest_ohm,full_run_s,seconds_per_ns")
    for variant, figures, rates, full in rows:
        per_ns = ",".join(f"{rate:.2f}" for rate in rates)
        counted = ",".join(str(figures[key]) for key in ("devices", "nodes", "resistors", "capacitors", "vss_resistors", "vss_large"))
        print(f"{variant},{counted},{figures['vss_largest']:.3g},{full:.1f},{per_ns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, spice.SimulationError) as error:
        print(f"array_timing: {error}", file=sys.stderr)
        sys.exit(1)
