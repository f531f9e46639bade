"""Cell area: hand calculation against signoff's figure.

    python scripts/area_check.py REPORT CELL [CELL ...]

Signoff reports CELL.area_um2 as the box of the drawn layout. This check
works the same box out by hand from the core's array pitch, the strap's pitch
and the two well overhangs that the rules force past them, and fails when the
two differ by more than the tolerance, or when the report or a figure is
missing or can't be read. For an array it stacks the rows, a strap below the
first row and above every pair, and the VDD bus a wide-line space above the
top strap.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa.build import make_cell  # noqa: E402
from capsa.cells.array import BitcellArray  # noqa: E402
from capsa.cells.bitcell import Bitcell  # noqa: E402
from capsa.cells.table import load_table  # noqa: E402
from capsa.report_figures import read_figures  # noqa: E402

# Relative tolerance: a few grid steps on a cell of about 3 um by 3 um
TOLERANCE = 0.005


def hand_area_um2(cell: str) -> float:
    """Width times the stacked height of overhang, core pitch, strap pitch and overhang."""
    built = make_cell(cell)
    if isinstance(built, BitcellArray):
        return hand_array_area_um2(built)
    bitcell = Bitcell(load_table()[cell])
    core, strap = bitcell.core, bitcell.strap
    plan = core.plan()
    rule = core.tech.value

    # NWell reaches NW.c below the PMOS strip's foot, which may lie inside the pitch
    pmos_foot = plan.starts["PUL"]
    below = max(0, rule("NW.c") - pmos_foot)

    # The well tie's own NWell reaches NW.e past its pad, centred in the strap
    pad = rule("Cnt.a") + 2 * rule("Cnt.c")
    above = max(0, strap.height // 2 + pad // 2 + rule("NW.e") - strap.height)

    height = below + plan.height + strap.height + above
    return plan.width * height / 1e6


def hand_array_area_um2(array: BitcellArray) -> float:
    """Columns of cores by rows, straps, bus space and bus, with the well tie's overhang below."""
    plan, strap = array.core.plan(), array.strap
    rule = array.core.tech.value

    # One strap below the first row and one above every pair of rows
    straps = 1 + -(-array.rows // array.rows_per_strap)

    # The bottom strap's well tie reaches NW.e past its pad, centred in the strap
    pad = rule("Cnt.a") + 2 * rule("Cnt.c")
    below = max(0, pad // 2 + rule("NW.e") - strap.height // 2)

    bus = max(rule("M3.b"), rule("M3.e")) + round(array.bus_width * 1000)
    height = below + array.rows * plan.height + straps * strap.height + bus
    return array.columns * plan.width * height / 1e6


def compare(measured: float, expected: float, tolerance: float = TOLERANCE) -> bool:
    """True when measured lies within the relative tolerance of expected."""
    if expected <= 0:
        raise ValueError(f"expected area {expected} is not positive")
    return abs(measured - expected) <= tolerance * expected


def check(report: Path, cells: list[str], hand=hand_area_um2) -> list[str]:
    """Return one failure line per cell that does not agree, or can't be judged."""
    figures = read_figures(report)
    failures = []
    for cell in cells:
        key = f"{cell}.area_um2"
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            failures.append(f"{key}: no number in the report ({value!r})")
            continue
        expected = hand(cell)
        verdict = "agrees" if compare(value, expected) else "DIFFERS"
        print(f"area_check: {cell}: signoff {value:.4f} um2, hand {expected:.4f} um2, {verdict}")
        if verdict != "agrees":
            failures.append(f"{key}: signoff {value:.4f} against hand {expected:.4f}")
    return failures


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        failures = check(Path(argv[0]), argv[1:])
    except ValueError as error:
        print(f"area_check: FAIL: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"area_check: FAIL: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
