"""SNM proof against the N-curve."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.report_figures import ReportError, read_values  # noqa: E402
from capsa.study import bench, stability  # noqa: E402

# Largest distance in mV between a butterfly crossing and the N-curve crossing it stands for
TOLERANCE_MV = 1.0

# Largest difference in mV between an SNM of this run and signoff's figure of the same row
REPORT_TOLERANCE_MV = 0.01

CELL = "bitcell_asym"


class ProofError(ValueError):
    """Bench figures that the proof can't judge."""


def pairs(butterfly: stability.Butterfly, zero: stability.NCurve, one: stability.NCurve) -> list:
    """Each butterfly crossing beside the N-curve crossing that stands for it, in mV.

    The zero-state N-curve sweeps Q, so its crossings rise with Q as the butterfly's do. The
    one-state N-curve sweeps QB, so its crossings come in the butterfly's reverse order.
    """
    counts = (len(butterfly.crossings), len(zero.crossings), len(one.crossings))
    if len(set(counts)) != 1:
        raise ProofError(
            f"{butterfly.condition}: the butterfly crosses {counts[0]} times, the N-curves of the "
            f"zero and one state {counts[1]} and {counts[2]} times"
        )
    rows = []
    for order, (q, qb) in enumerate(butterfly.crossings):
        rows.append((f"{butterfly.condition} crossing {order + 1}, Q", q, zero.crossings[order]))
        rows.append((f"{butterfly.condition} crossing {order + 1}, QB", qb, one.crossings[len(one.crossings) - 1 - order]))
    return rows


def judge(butterflies: dict, curves: dict, tolerance: float = TOLERANCE_MV) -> tuple[list, list, tuple]:
    """Every pair with its distance, the findings, and the worst pair."""
    rows, findings = [], []
    for condition in stability.CONDITIONS:
        if condition not in butterflies or any((condition, state) not in curves for state in stability.STATES):
            raise ProofError(f"{condition}: a butterfly or an N-curve is missing")
        butterfly = butterflies[condition]
        zero, one = curves[(condition, 0)], curves[(condition, 1)]

        # Match the stable and metastable points
        for label, point, crossing in pairs(butterfly, zero, one):
            distance = point - crossing
            rows.append((label, point, crossing, distance))
            if abs(distance) > tolerance:
                findings.append(f"{label}: butterfly {point:.3f} mV, N-curve {crossing:.3f} mV, {distance:+.3f} mV apart")

        # Give each lobe with a square a voltage margin
        for state, curve in zip(stability.STATES, (zero, one)):
            snm = butterfly.snm[state]
            if snm > 0 and not curve.svnm > 0:
                findings.append(f"{condition} state {state}: SNM {snm:.3f} mV but SVNM {curve.svnm:.3f} mV")
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, findings, worst


def judged_corners(limits: dict) -> dict:
    """Corners of each butterfly row without samples, by row name; a row without corners is judged at all."""
    every = [corner["name"] for corner in limits.get("corner", [])]
    return {
        row["name"]: list(row.get("corners", every))
        for row in limits.get("spec", [])
        if row.get("figure", "").startswith("butterfly.") and not row.get("samples")
    }


def report_misses(values: dict, limits: dict, figures: dict) -> list[str]:
    """SNMs of this run that differ from signoff's figures of the same row and corner."""
    rows = {row["name"]: row for row in limits.get("spec", [])}
    misses = []
    for name, corners in judged_corners(limits).items():
        figure = rows[name]["figure"].removeprefix("butterfly.")
        for corner in corners:
            judged = values.get((name, corner))
            ours = figures.get(corner, {}).get(figure)
            if judged is None or ours is None:
                misses.append(f"{name} at {corner}: signoff {judged}, this run {ours}")
                continue
            verdict = "agrees" if abs(ours - judged) <= REPORT_TOLERANCE_MV else "DIFFERS"
            print(f"snm_proof: {name} at {corner}: signoff {judged:.4f} mV, this run {ours:.4f} mV, {verdict}")
            if verdict != "agrees":
                misses.append(f"{name} at {corner}: signoff {judged:.4f} mV against {ours:.4f} mV in this run")
    return misses


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Match each butterfly's crossings with the N-curve's at every corner")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("netlists", type=Path)
    parser.add_argument("--limits", type=Path, default=bench.LIMITS)
    parser.add_argument("--folder", type=Path, default=Path("build/proof/snm"))
    arguments = parser.parse_args(argv)
    findings, figures = [], {}
    try:
        values = read_values(arguments.values)
        limits = bench.read_limits(arguments.limits)
        netlist = arguments.netlists / f"{CELL}.spice"
        corners = []
        for names in judged_corners(limits).values():
            corners += [name for name in names if name not in corners]
        for name in corners:
            corner = bench.read_corner(name, arguments.limits)
            print(f"snm_proof: butterfly and N-curves at {name} on {netlist}")
            folder = arguments.folder / name
            butterflies = stability.read_butterfly(stability.run_bench([netlist], corner, folder, stability.BUTTERFLY))
            curves = stability.read_ncurves(stability.run_bench([netlist], corner, folder, stability.NCURVE))
            rows, misses, worst = judge(butterflies, curves)
            figures[name] = stability.snm_figures(butterflies)
            print(f"snm_proof: {name}: {len(rows)} crossings, worst {worst[0]} at {worst[3]:+.4f} mV against {TOLERANCE_MV:g} mV")
            findings += [f"{name}: {miss}" for miss in misses]
        findings += report_misses(values, limits, figures)
    except (ProofError, ReportError, spice.SimulationError) as error:
        print(f"snm_proof: FAIL: {error}", file=sys.stderr)
        return 1
    for line in findings:
        print(f"snm_proof: FAIL: {line}", file=sys.stderr)
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
