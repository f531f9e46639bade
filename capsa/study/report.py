"""Hand estimates against ngspice."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from capsa import spice
from capsa.cells.bitcell import Bitcell
from capsa.cells.table import DEVICE_KIND, CellSizing, DeviceSize, load_table
from capsa.sizing.cell import MECHANISMS, leakage, leakage_paths, peer_sizing
from capsa.sizing.devices import ModelError, load_models, model_for
from capsa.sizing.fit import LENGTHS, PROCESS, measure
from capsa.study import bench, leakage_bench
from capsa.study.ranking import ranking
from capsa.tech import DEVICES

GENERATOR = "capsa.study.report"
OUT = Path("doc/hand_sizing_tables.rst")

# Sizes in um between the grid points of the fit, so the check sees the interpolation
CHECK_SIZES = ((0.15, 0.18), (0.25, 0.14), (0.25, 0.4), (0.4, 0.7), (0.15, 1.5), (0.7, 3.0), (1.5, 7.0))

# A candidate of the asymmetric cell with every device between the grid points
CANDIDATE_SIZES = {
    "PUL": (0.15, 0.7),
    "PUR": (0.16, 0.14),
    "PDL": (0.4, 0.14),
    "PDR": (0.25, 0.14),
    "PGL": (0.18, 0.14),
    "PGR": (0.16, 0.25),
}

# Corners of the specification at which the cells are checked
CELL_CORNERS = ("tt", "tt_hot")

# Largest relative error of an estimate that still agrees with ngspice
TOLERANCES = {"off current": 0.10, "on current": 0.10, "cell leakage": 0.05, "leakage ratio": 0.05}

# Schematic views of the cells that the leakage bench instantiates
NETLISTS = (Path("views/bitcell_asym.spice"), Path("views/bitcell_sym.spice"))

class CheckError(ValueError):
    """A value that can't be compared."""


@dataclass(frozen=True)
class Comparison:
    what: str
    kind: str
    estimate: float
    simulated: float
    tolerance: float

    @property
    def error(self) -> float:
        return self.estimate / self.simulated - 1

    @property
    def agrees(self) -> bool:
        return abs(self.error) <= self.tolerance


def compare(what: str, kind: str, estimate: float, simulated: float) -> Comparison:
    """One estimate against its ngspice value, at the tolerance of its kind."""
    if kind not in TOLERANCES:
        raise CheckError(f"{what}: no tolerance for {kind!r}")
    for name, value in (("estimate", estimate), ("ngspice value", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{what}: the {name} {value!r} is not a positive number")
    return Comparison(what, kind, float(estimate), float(simulated), TOLERANCES[kind])


def device_comparisons(models: dict, folder: Path) -> list[Comparison]:
    """Off and on current of both device types at the check sizes."""
    comparisons = []
    for temperature in sorted({temperature for _, temperature in models}):
        print(f"report: devices at {PROCESS}, {temperature:g} C")
        measured = measure(temperature, list(CHECK_SIZES), folder, f"devices_{temperature:g}C")
        for device in DEVICES:
            model = model_for(models, device, temperature)
            for (width, length), currents in zip(CHECK_SIZES, measured[device]):
                where = f"{device} {width:g}/{length:g} um at {temperature:g} C"
                comparisons.append(compare(where, "off current", model.off_current(width, length), currents["off"]))
                comparisons.append(compare(where, "on current", model.on_current(width, length), currents["on"]))
    return comparisons


def cell_estimates(models: dict, table: dict, temperature: float) -> dict:
    """Every leakage figure of the bench as the hand model estimates it, in pA."""
    cells = {**table, "kit_size_peer": peer_sizing()}
    estimates = {
        figure: leakage(cells[cell], models, temperature, state, bias) * 1e12 for figure, (cell, state, bias) in leakage_bench.CELL_FIGURES.items()
    }
    for figure, (numerator, denominator) in leakage_bench.RATIOS.items():
        estimates[figure] = estimates[numerator] / estimates[denominator]
    return estimates


def candidate_sizing(table: dict) -> CellSizing:
    """The off-grid candidate under the name of the asymmetric cell, so the bench places it."""
    devices = {name: DeviceSize(DEVICE_KIND[name], width, length) for name, (width, length) in CANDIDATE_SIZES.items()}
    return replace(table["bitcell_asym"], devices=devices, status="provisional", reason="off-grid check candidate")


def cell_comparisons(models: dict, table: dict, folder: Path, netlists=NETLISTS, limits: Path = bench.LIMITS) -> list[Comparison]:
    """Each leakage figure and ratio of the bench on the schematic cells, and the asymmetric figures of the candidate."""
    comparisons = []
    candidate = candidate_sizing(table)
    candidate_netlist = folder / "candidate" / "bitcell_asym.spice"
    candidate_netlist.parent.mkdir(parents=True, exist_ok=True)
    candidate_netlist.write_text(Bitcell(candidate).spice())
    candidate_figures = [figure for figure, (cell, _, _) in leakage_bench.CELL_FIGURES.items() if cell == "bitcell_asym"]
    for name in CELL_CORNERS:
        corner = bench.read_corner(name, limits)
        print(f"report: leakage bench at {name} ({corner.process}, {corner.vdd:g} V, {corner.temperature:g} C)")
        simulated = leakage_bench.run(list(netlists), corner, folder / name)
        estimates = cell_estimates(models, table, corner.temperature)
        for figure in leakage_bench.CELL_FIGURES:
            comparisons.append(compare(f"{figure} at {name}", "cell leakage", estimates[figure], simulated[figure]))
        for figure in leakage_bench.RATIOS:
            comparisons.append(compare(f"{figure} at {name}", "leakage ratio", estimates[figure], simulated[figure]))

        # Place the candidate where the asymmetric cell stands
        print(f"report: leakage bench at {name} with the off-grid candidate")
        simulated = leakage_bench.run([candidate_netlist, *netlists[1:]], corner, folder / f"{name}_candidate")
        estimates = cell_estimates(models, {**table, "bitcell_asym": candidate}, corner.temperature)
        for figure in [*candidate_figures, "ratio0", "ratio1"]:
            kind = "leakage ratio" if figure.startswith("ratio") else "cell leakage"
            comparisons.append(compare(f"{figure} at {name}, off-grid candidate", kind, estimates[figure], simulated[figure]))
    return comparisons


# Tables of the generated page


def table(title: str, header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def picoamperes(value: float) -> str:
    return f"{value * 1e12:.4g}"


def percent(value: float) -> str:
    return f"{value * 100:+.1f}%"


def threshold_table(models: dict) -> list[str]:
    rows = []
    for (device, temperature), model in sorted(models.items()):
        for width in (0.15, 0.3):
            rows.append([f"{device}, W {width:g} um, {temperature:g} C", *(f"{model.parameters(width, length)['threshold']:.3f}" for length in LENGTHS)])
    return table("Fitted threshold in V against gate length", ["Device", *(f"L {length:g}" for length in LENGTHS)], rows)


def comparison_table(title: str, comparisons: list[Comparison], scale) -> list[str]:
    rows = [
        [entry.what, entry.kind, scale(entry.estimate), scale(entry.simulated), percent(entry.error), f"{entry.tolerance * 100:g}%", "agrees" if entry.agrees else "DIFFERS"]
        for entry in comparisons
    ]
    return table(title, ["Case", "Figure", "Estimate", "ngspice", "Error", "Tolerance", "Verdict"], rows)


def breakdown_table(models: dict, table_entries: dict, temperature: float) -> list[str]:
    rows = []
    for cell in ("bitcell_sym", "bitcell_asym"):
        for state in ("zero", "one"):
            paths = leakage_paths(table_entries[cell], models, temperature, state)
            by_device = {}
            for path in paths:
                by_device.setdefault(path.device, {}).setdefault(path.mechanism, 0.0)
                by_device[path.device][path.mechanism] += path.current
            for device, mechanisms in by_device.items():
                rows.append([cell, state, device, *(picoamperes(mechanisms.get(name, 0.0)) for name in MECHANISMS)])
    return table(
        f"Estimated leakage paths in pA at {temperature:g} C, standby bias",
        ["Cell", "State", "Device", *(name.capitalize() for name in MECHANISMS)],
        rows,
    )


def ranking_table(models: dict, table_entries: dict, temperature: float, move: str) -> list[str]:
    reference = table_entries["bitcell_sym"]
    rows = [
        [
            str(index),
            entry.device,
            f"{reference[entry.device].width:g}/{reference[entry.device].length:g}",
            f"{entry.width:g}/{entry.length:g}",
            f"{entry.leakage_change * 1e12:+.1f}",
            percent(entry.share),
            percent(entry.on_current_change),
        ]
        for index, entry in enumerate(ranking(reference, models, temperature, move), start=1)
    ]
    verb = "Lengthening" if move == "lengthen" else "Narrowing"
    if not rows:
        return [f"{verb} leaves no device of bitcell_sym to rank, since every one is at the least size of that move.", ""]
    return table(
        f"{verb} one device of bitcell_sym at {temperature:g} C, best first",
        ["Rank", "Device", "From W/L", "To W/L", "Zero-state change, pA", "Of the cell", "On current"],
        rows,
    )


def render(models: dict, table_entries: dict, devices: list[Comparison], cells: list[Comparison]) -> str:
    hot = 85.0
    lines = [
        f".. Generated by python -m {GENERATOR}; do not edit. Run it again after a change of",
        "   the models or the sizing table.",
        "",
        "The ngspice values below come from the run of the generator that wrote this page,",
        f"at {PROCESS} with the kit's lv models, on the schematic devices and the",
        "schematic views of the cells.",
        "",
        *threshold_table(models),
        *comparison_table("Device currents in pA (off) and uA (on)", devices, lambda value: f"{value * 1e12:.4g}" if value < 1e-6 else f"{value * 1e6:.4g}"),
        *comparison_table("Cell leakage in pA, and the ratios", cells, lambda value: f"{value:.4g}"),
        *breakdown_table(models, table_entries, hot),
        *ranking_table(models, table_entries, hot, "lengthen"),
        *ranking_table(models, table_entries, hot, "narrow"),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the hand estimates with ngspice")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--folder", type=Path, default=Path("build/sizing/report"))
    arguments = parser.parse_args(argv)
    try:
        models = load_models()
        table_entries = load_table()
        devices = device_comparisons(models, arguments.folder)
        cells = cell_comparisons(models, table_entries, arguments.folder)
    except (spice.SimulationError, ModelError, CheckError) as error:
        print(f"report: FAIL: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(render(models, table_entries, devices, cells))
    misses = [entry for entry in devices + cells if not entry.agrees]
    worst = max(devices + cells, key=lambda entry: abs(entry.error) / entry.tolerance)
    print(f"report: {len(devices) + len(cells)} estimates, worst {worst.what} {worst.kind} at {percent(worst.error)}")
    print(f"report: wrote {arguments.out}")
    for entry in misses:
        print(f"report: DIFFERS: {entry.what} {entry.kind}: {percent(entry.error)} against {entry.tolerance * 100:g}%", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
