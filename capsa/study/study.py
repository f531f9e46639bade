"""Sizing study of the bit cells."""

import contextlib
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from capsa import spice
from capsa.build import write_views
from capsa.cells.bitcell import Bitcell, LayoutError
from capsa.cells.table import CELL_DEVICES, CellSizing, DeviceSize
from capsa.study import leakage_bench, stability
from capsa.study.bench import CROSSINGS, Corner, sample, sample_name
from capsa.tech import RuleError, load_kit

# Paths from the project's root, where make and the scripts run
CONFIG = Path("signoff/sram.toml")
LIMITS = Path("signoff/sram.limits.toml")
MERGE = Path("scripts/merge_gds.py")

# Bench slots: the decks instantiate the cells by these names
ASYMMETRIC = "bitcell_asym"
SYMMETRIC = "bitcell_sym"

LEAKAGE_CORNER = "tt_hot"
TYPICAL = "tt"

# Compare figures to a thousandth of their unit (1 uV of an SNM, a thousandth
# of a ratio), then by a fixed order, so a float tie picks alike on every machine
RESOLUTION = 1e-3

# Bound every extraction, and fail one that runs past it
EXTRACTION_SECONDS = 300


class StudyError(RuntimeError):
    """A limits file, candidate or run that the study can't judge."""


@dataclass(frozen=True)
class Row:
    """A row of the specification that the study judges, with the conditions it names."""

    name: str
    bench: str
    figure: str
    least: float | None
    most: float | None
    corners: tuple[str, ...]
    samples: int


@dataclass(frozen=True)
class Verdict:
    """The worst value of one row, or of one figure at the crossings, against its limit."""

    row: str
    least: float | None
    most: float | None
    value: float | None
    where: str

    @property
    def margin(self) -> float | None:
        """Distance inside the limit, negative outside it, None where nothing was measured."""
        if self.value is None:
            return None
        if self.least is not None:
            return self.value - self.least
        return self.most - self.value

    @property
    def met(self) -> bool:
        return self.margin is not None and self.margin >= 0


def number(row: dict, key: str) -> float | None:
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"row {row.get('name')!r} has a {key} that is not a number ({value!r})")
    return float(value)


def read_rows(limits: dict, benches: tuple[str, ...]) -> list[Row]:
    """The rows of the specification whose figures these benches print."""
    entries = limits.get("spec")
    corners = [entry.get("name") for entry in limits.get("corner", []) if isinstance(entry, dict)]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise StudyError("the limits hold no list of spec rows")
    if not corners:
        raise StudyError("the limits name no corner")
    rows = []
    for entry in entries:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in benches:
            continue
        least, most = number(entry, "min"), number(entry, "max")
        if (least is None) == (most is None):
            raise StudyError(f"row {entry.get('name')!r} needs exactly one of min and max")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise StudyError(f"row {entry.get('name')!r} has a sample count that is not a whole number")
        named = tuple(entry.get("corners", corners))
        unknown = [name for name in named if name not in corners]
        if unknown:
            raise StudyError(f"row {entry.get('name')!r} names unknown corners {', '.join(map(str, unknown))}")
        rows.append(Row(str(entry.get("name")), bench, figure, least, most, () if samples else named, samples))
    if not rows:
        raise StudyError(f"the limits hold no row of the benches {', '.join(benches)}")
    return rows


def read_corners(limits: dict) -> dict:
    """Every locked corner by name."""
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"corner {entry!r} can't be read: {error}") from error
    return corners


def nominal_points(rows: list[Row], corners: dict) -> list[Corner]:
    """The locked corners that the rows name, then the crossings."""
    names = dict.fromkeys(name for row in rows for name in row.corners)
    return [corners[name] for name in names] + list(CROSSINGS)


def sample_points(rows: list[Row], corners: dict) -> list[Corner]:
    """The mismatch samples at the typical corner, as many as the rows ask."""
    count = max((row.samples for row in rows), default=0)
    return [sample(corners[TYPICAL], seed) for seed in range(1, count + 1)]


def worst(row: Row, values: dict) -> tuple[float | None, str]:
    """The worst of a row's values by where they were taken; one not measured is the worst of all.

    Values that round alike to RESOLUTION go to the first of the row's corners.
    """
    if not values:
        raise StudyError(f"row {row.name} has no values")
    missing = [where for where, value in values.items() if value is None]
    if missing:
        return None, min(missing, key=lambda name: place(row, name))
    sense = 1 if row.least is not None else -1
    where = min(values, key=lambda name: (sense * round(values[name] / RESOLUTION), place(row, name)))
    return values[where], where


def place(row: Row, name: str) -> tuple:
    """A point's place among a row's corners, then by name, for picks between equal values."""
    return (row.corners.index(name) if name in row.corners else len(row.corners), name)


def judge(rows: list[Row], figures: dict, crossings: tuple[Corner, ...] = CROSSINGS) -> list[Verdict]:
    """Each row over its corners or samples, and each figure's row over the crossings.

    figures maps a point's name to the figures printed there, None for one that was not printed.
    A row without samples also holds at the crossings, as the crossings run judges it.
    """
    verdicts = []
    for row in rows:
        if row.samples:
            names = [sample_name(TYPICAL, seed) for seed in range(1, row.samples + 1)]
        else:
            names = list(row.corners)
        absent = [name for name in names if name not in figures]
        if absent:
            raise StudyError(f"row {row.name} needs figures at {', '.join(absent)}")
        value, where = worst(row, {name: figures[name].get(row.figure) for name in names})
        verdicts.append(Verdict(row.name, row.least, row.most, value, where))
    for row in rows:
        if row.samples:
            continue
        names = [corner.name for corner in crossings]
        absent = [name for name in names if name not in figures]
        if absent:
            raise StudyError(f"the crossings of {row.figure} need figures at {', '.join(absent)}")
        value, where = worst(row, {name: figures[name].get(row.figure) for name in names})
        verdicts.append(Verdict(f"{row.figure} at the crossings", row.least, row.most, value, where))
    return verdicts


# Candidates


def resized(base: CellSizing, changes: dict, reason: str = "sizing study candidate") -> CellSizing:
    """A copy of a cell's sizing with some devices given a new width and length, in um."""
    unknown = set(changes) - set(CELL_DEVICES)
    if unknown:
        raise StudyError(f"no device {', '.join(sorted(unknown))} in a 6T cell")
    devices = dict(base.devices)
    for name, (width, length) in changes.items():
        devices[name] = DeviceSize(base[name].device, float(width), float(length))
    return CellSizing(cell=base.cell, status="provisional", reason=reason, devices=devices)


def label(sizing: CellSizing) -> str:
    """The six sizes as W/L in um, in the table's device order."""
    return " ".join(f"{name} {sizing[name].width:g}/{sizing[name].length:g}" for name in CELL_DEVICES)


def gate_area(sizing: CellSizing) -> float:
    """Drawn gate area of the six devices, um2."""
    return sum(sizing[name].width * sizing[name].length for name in CELL_DEVICES)


def cell_area(sizing: CellSizing) -> float:
    """Drawn area of the cell with its tap strap, um2."""
    box = Bitcell(sizing).draw().bbox()
    return box.width() * box.height() / 1e6


def minimum_length(kit: str = "ihp-sg13g2") -> float:
    """The least drawn gate length of the kit, um."""
    return load_kit(kit).value("Gat.a") / 1000


def weak_access_min_length(sizing: CellSizing) -> CellSizing:
    """The weak_access_min_length fault's change: PGL at the least gate length."""
    return resized(sizing, {"PGL": (sizing["PGL"].width, minimum_length())}, "weak_access_min_length")


def weak_pulldown_narrow(sizing: CellSizing) -> CellSizing:
    """The weak_pulldown_narrow fault's change: PDR at the width of PGR."""
    return resized(sizing, {"PDR": (sizing["PGR"].width, sizing["PDR"].length)}, "weak_pulldown_narrow")


FAULTS = {
    "weak_access_min_length": (weak_access_min_length, "leak0_ratio"),
    "weak_pulldown_narrow": (weak_pulldown_narrow, "read_snm1"),
}


def same_sizes(first: CellSizing, second: CellSizing) -> bool:
    return all(first[name] == second[name] for name in CELL_DEVICES)


# Runs


def extract(sizing: CellSizing, folder: Path) -> Path:
    """Draw a candidate, merge its GDS and extract it as signoff does, in a project folder of its own."""
    project = (folder / "project").resolve()
    if project.exists():
        shutil.rmtree(project)
    (project / "signoff").mkdir(parents=True)
    for path in (CONFIG, LIMITS):
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        shutil.copy(path, project / "signoff" / path.name)

    # Draw the views quietly, since many candidates run at once
    with open(folder / "build.log", "w") as log, contextlib.redirect_stdout(log):
        write_views(Bitcell(sizing), project / "build")
    cell = sizing.cell
    commands = [
        [sys.executable, str(MERGE.resolve()), f"build/gds/{cell}.gds", f"build/gds/{cell}.parts"],
        ["signoff", "extract", "signoff/sram.toml", cell],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=EXTRACTION_SECONDS)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise StudyError(f"{' '.join(command)} could not finish: {error}") from error
        with open(folder / "extract.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise StudyError(f"{' '.join(command)} failed for {label(sizing)}; see {folder / 'extract.log'}")
    netlist = project / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"extraction of {label(sizing)} wrote no {netlist}")
    return netlist


def in_slot(netlist: Path, slot: str, folder: Path) -> Path:
    """A copy of a netlist whose subcircuit carries the name of the bench slot it fills."""
    text = Path(netlist).read_text()
    names = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(names) != 1:
        raise StudyError(f"{netlist} holds {len(names)} subcircuits, not one")
    text = re.sub(rf"^(\.(?:subckt|ends))\s+{re.escape(names[0])}\b", rf"\1 {slot}", text, flags=re.MULTILINE | re.IGNORECASE)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{slot}.spice"
    path.write_text(text)
    return path


def stability_figures(netlist: Path, corner: Corner, folder: Path) -> dict:
    """Every figure of the butterfly and write-trip benches at one point."""
    run = folder / corner.name / "butterfly"
    output = stability.run_bench([netlist], corner, run, stability.BUTTERFLY)
    figures = stability.snm_figures(stability.read_butterfly(output))

    # Drop the curve files, which only the plots read, since a study writes thousands
    for curves in run.glob("*_curves.txt"):
        curves.unlink()

    # Run the write trip through both bit lines
    output = stability.run_bench([netlist], corner, folder / corner.name / "writetrip", stability.WRITETRIP)
    figures.update(stability.read_writetrip(output))
    return figures


def leakage_figures(asymmetric: Path, symmetric: Path, corner: Corner, folder: Path) -> dict:
    """The ratios and each cell's standby leakage at one corner."""
    figures = leakage_bench.run([asymmetric, symmetric], corner, folder / corner.name / "leakage")
    names = ("ratio0", "ratio1", "leak0_asym_pa", "leak1_asym_pa", "leak0_sym_pa", "leak1_sym_pa")
    return {name: figures[name] for name in names}


@dataclass
class FaultResult:
    """A fault's change applied to a candidate, and its row's worst value then."""

    fault: str
    row: str
    changed: bool
    verdict: Verdict | None = None


@dataclass
class Result:
    """Every figure of one candidate."""

    sizing: CellSizing
    area_um2: float
    verdicts: list = field(default_factory=list)
    sampled: bool = False
    leakage: dict = field(default_factory=dict)
    leakage_verdicts: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    error: str = ""

    @property
    def qualified(self) -> bool:
        """Every stability row met at every corner, at the crossings and over the samples."""
        return not self.error and self.sampled and bool(self.verdicts) and all(verdict.met for verdict in self.verdicts)

    def verdict(self, row: str) -> Verdict:
        for verdict in self.verdicts:
            if verdict.row == row:
                return verdict
        raise StudyError(f"{label(self.sizing)} has no verdict of {row}")


@dataclass(frozen=True)
class Job:
    """One candidate to evaluate, in a folder of its own."""

    sizing: CellSizing
    folder: Path
    rows: tuple
    leakage_rows: tuple
    corners: dict
    reference: Path | None = None
    faults: bool = False
    samples: bool = True


def evaluate(job: Job) -> Result:
    """Extract a candidate and run its stability rows, then its leakage and faults.

    The mismatch samples run only where every nominal point is met, since a candidate
    that misses a corner counts for nothing.
    """
    result = Result(job.sizing, 0.0)
    try:
        evaluate_into(job, result)
    except (StudyError, spice.SimulationError, RuleError, LayoutError) as error:
        result.error = str(error)
    return result


def evaluate_into(job: Job, result: Result) -> None:
    result.area_um2 = cell_area(job.sizing)
    rows = list(job.rows)
    netlist = in_slot(extract(job.sizing, job.folder), ASYMMETRIC, job.folder / "slot")

    # Run the corners and crossings, then the samples of a candidate that meets them
    figures = {corner.name: stability_figures(netlist, corner, job.folder) for corner in nominal_points(rows, job.corners)}
    nominal = judge([row for row in rows if not row.samples], figures)
    if job.samples and all(verdict.met for verdict in nominal):
        for corner in sample_points(rows, job.corners):
            figures[corner.name] = stability_figures(netlist, corner, job.folder)
        result.verdicts = judge(rows, figures)
        result.sampled = True
    else:
        result.verdicts = nominal

    # Measure leakage against the reference, or against itself for a reference candidate
    corner = job.corners[LEAKAGE_CORNER]
    reference = job.reference or in_slot(netlist, SYMMETRIC, job.folder / "slot")
    result.leakage = leakage_figures(netlist, reference, corner, job.folder / "clean")
    result.leakage_verdicts = [
        Verdict(row.name, row.least, row.most, result.leakage[row.figure], corner.name) for row in job.leakage_rows
    ]

    # Apply each fault's change and judge the row it must fail
    if job.faults:
        result.faults = [fault_result(job, name, netlist, reference) for name in FAULTS]


def fault_result(job: Job, name: str, clean: Path, reference: Path) -> FaultResult:
    change, row_name = FAULTS[name]
    patched = change(job.sizing)
    if same_sizes(patched, job.sizing):
        return FaultResult(name, row_name, changed=False)
    folder = job.folder / name
    netlist = in_slot(extract(patched, folder), ASYMMETRIC, folder / "slot")
    row = next(row for row in (*job.rows, *job.leakage_rows) if row.name == row_name)
    if row.bench == "leakage":
        figures = leakage_figures(netlist, reference, job.corners[LEAKAGE_CORNER], folder)
        value = figures[row.figure]
        return FaultResult(name, row_name, True, Verdict(row.name, row.least, row.most, value, LEAKAGE_CORNER))
    values = {}
    for corner in (job.corners[name] for name in row.corners):
        values[corner.name] = stability_figures(netlist, corner, folder)[row.figure]
    value, where = worst(row, values)
    return FaultResult(name, row_name, True, Verdict(row.name, row.least, row.most, value, where))


def evaluate_all(jobs: list, workers: int) -> list:
    """Evaluate candidates on several processes, each run on one thread, in the order given."""
    from concurrent.futures import ProcessPoolExecutor

    if workers < 1:
        raise StudyError(f"the study needs at least one worker, not {workers}")
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for index, result in enumerate(pool.map(evaluate, jobs), 1):
            state = "qualified" if result.qualified else (result.error or "misses a row")
            print(f"study: {index}/{len(jobs)} {label(result.sizing)}: {state}", flush=True)
            results.append(result)
    return results


# Choices


def smallest(results: list) -> Result:
    """The qualified candidate of least drawn area, then of least gate area, then by label."""
    qualified = [result for result in results if result.qualified]
    if not qualified:
        raise StudyError("no candidate meets every stability row")
    return min(qualified, key=lambda result: (round(result.area_um2, 4), round(gate_area(result.sizing), 6), label(result.sizing)))


def least_leakage(results: list) -> Result:
    """The qualified candidate of least zero-state ratio, then of least one-state ratio, then of least area, then by label.

    Ratios are compared to three decimals, the precision of the printed figure.
    """
    qualified = [result for result in results if result.qualified]
    if not qualified:
        raise StudyError("no candidate meets every stability row")
    missing = [label(result.sizing) for result in qualified if not {"ratio0", "ratio1"} <= set(result.leakage)]
    if missing:
        raise StudyError(f"{missing[0]} has no leakage ratios")
    return min(
        qualified,
        key=lambda result: (
            round(result.leakage["ratio0"], 3),
            round(result.leakage["ratio1"], 3),
            round(result.area_um2, 4),
            label(result.sizing),
        ),
    )


# Average over the stored bits


def leakage_ratio(value: float, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} is not a positive number ({value!r})")
    return float(value)


def break_even(ratio0: float, ratio1: float) -> float:
    """The fraction of stored zeros at which a cell leaks as much as the reference on average."""
    ratio0, ratio1 = leakage_ratio(ratio0, "ratio0"), leakage_ratio(ratio1, "ratio1")
    if round(ratio0, 3) == round(ratio1, 3):
        raise StudyError(f"ratio0 and ratio1 are both {ratio0:.3f}, so the fraction of zeros moves nothing")
    return (ratio1 - 1) / (ratio1 - ratio0)


def average_ratio(ratio0: float, ratio1: float, zeros: float) -> float:
    """A cell's leakage over the reference's when a fraction zeros of its bits hold a zero."""
    ratio0, ratio1 = leakage_ratio(ratio0, "ratio0"), leakage_ratio(ratio1, "ratio1")
    if isinstance(zeros, bool) or not isinstance(zeros, (int, float)) or not 0 <= zeros <= 1:
        raise StudyError(f"a fraction of zeros must lie from 0 to 1, not {zeros!r}")
    return zeros * ratio0 + (1 - zeros) * ratio1


def break_even_text(ratio0: float, ratio1: float) -> str:
    """Where a cell leaks less than the reference on average, in words."""
    fraction = break_even(ratio0, ratio1)
    more = "more" if ratio0 < ratio1 else "fewer"
    if fraction <= 0 or fraction >= 1:
        saves = (fraction <= 0) == (ratio0 < ratio1)
        return "at every fraction of zeros" if saves else "at no fraction of zeros"
    return f"when {more} than {fraction:.1%} of its bits hold a zero"


def with_name(sizing: CellSizing, cell: str, status: str, reason: str) -> CellSizing:
    return replace(sizing, cell=cell, status=status, reason=reason)
