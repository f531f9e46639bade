"""Leakage proof against a long transient."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.report_figures import ReportError, read_figures  # noqa: E402
from capsa.study import bench, leakage_bench  # noqa: E402

# Relative agreement of an operating point with its transient average
TOLERANCE = 0.01

# Relative agreement of a ratio with signoff's figure of the same row
REPORT_TOLERANCE = 0.001

# Rows of the specification and the bench figure each one judges
ROWS = {"leak0_ratio": "ratio0", "leak1_ratio": "ratio1"}

CELLS = ("bitcell_asym", "bitcell_sym")


class ProofError(ValueError):
    """An input that the proof can't judge."""


def number(figures: dict, name: str) -> float:
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProofError(f"{name} is missing or not a number ({value!r})")
    if value <= 0:
        raise ProofError(f"{name} = {value} is not a positive leakage")
    return float(value)


def deviations(figures: dict) -> list[tuple[str, float, float, float]]:
    """Each operating-point figure with its transient average and their relative difference."""
    rows = []
    for name in leakage_bench.LEAKAGE_FIGURES:
        operating, transient = number(figures, name), number(figures, leakage_bench.transient_name(name))
        rows.append((name, operating, transient, operating / transient - 1))
    return rows


def judge(figures: dict, tolerance: float = TOLERANCE) -> tuple[list, list, tuple]:
    """Rows, the rows beyond the tolerance, and the worst row."""
    rows = deviations(figures)
    misses = [row for row in rows if abs(row[3]) > tolerance]
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, misses, worst


def report_misses(figures: dict, report: dict, tolerance: float = REPORT_TOLERANCE) -> list[str]:
    """Ratios of this run that differ from signoff's figures of the same rows."""
    misses = []
    for row, figure in ROWS.items():
        judged = number(report, f"spec.{row}")
        ours = number(figures, figure)
        verdict = "agrees" if abs(ours / judged - 1) <= tolerance else "DIFFERS"
        print(f"leakage_proof: {row}: signoff {judged:.5g}, this run {ours:.5g}, {verdict}")
        if verdict != "agrees":
            misses.append(f"{row}: signoff {judged:.5g} against {ours:.5g} in this run")
    return misses


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Compare each .op leakage with its long .tran average")
    parser.add_argument("report", type=Path)
    parser.add_argument("netlists", type=Path)
    parser.add_argument("--corner", default="tt_hot")
    parser.add_argument("--folder", type=Path, default=Path("build/proof/leakage"))
    arguments = parser.parse_args(argv)
    try:
        report = read_figures(arguments.report)
        corner = bench.read_corner(arguments.corner)
        netlists = [arguments.netlists / f"{cell}.spice" for cell in CELLS]
        print(f"leakage_proof: leakage bench at {corner.name} on {', '.join(str(path) for path in netlists)}")
        figures = leakage_bench.run(netlists, corner, arguments.folder)
        rows, misses, worst = judge(figures)
        failures = report_misses(figures, report)
    except (ProofError, ReportError, spice.SimulationError) as error:
        print(f"leakage_proof: FAIL: {error}", file=sys.stderr)
        return 1

    # Print every pair, then the worst
    for name, operating, transient, deviation in rows:
        verdict = "agrees" if abs(deviation) <= TOLERANCE else "DIFFERS"
        print(f"leakage_proof: {name}: .op {operating:.5g} pA, .tran {transient:.5g} pA, {deviation * 100:+.3f}%, {verdict}")
    print(f"leakage_proof: worst {worst[0]} at {worst[3] * 100:+.3f}% against {TOLERANCE * 100:g}%")
    failures += [f"{name}: .op {operating:.5g} pA against .tran {transient:.5g} pA" for name, operating, transient, _ in misses]
    for line in failures:
        print(f"leakage_proof: FAIL: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
