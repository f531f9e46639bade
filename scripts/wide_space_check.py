"""Wide-line metal spacing."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa.layout_file import LayoutError, read_cell  # noqa: E402
from capsa.tech import load_kit  # noqa: E402

KIT = "ihp-sg13g2"


class CheckError(ValueError):
    """A space below a wide-line rule, or an input that can't be judged."""


@dataclass(frozen=True)
class WideRule:
    """A space that applies beside a line wider than width over a parallel run longer than run, in nm."""

    name: str
    layer: str
    width: int
    run: int


# Widths and runs from the texts of the kit's rules M1.e and Mn.e
RULES = (
    WideRule("M1.e", "Metal1", 300, 1000),
    WideRule("M2.e", "Metal2", 390, 1000),
    WideRule("M3.e", "Metal3", 390, 1000),
    WideRule("M4.e", "Metal4", 390, 1000),
    WideRule("M5.e", "Metal5", 390, 1000),
)


def violations(region: kdb.Region, rule: WideRule, space: int) -> list[kdb.EdgePair]:
    """Pairs of edges closer than space where one edge lies on a wide part and the pair runs longer than rule.run.

    The wide parts are what an opening by half the width leaves, so a line of
    exactly the rule's width is not wide. The check is not shielded, because a
    wide part lies on its own line and would otherwise hide the line's far
    neighbours, and it takes notches within one polygon as spaces.
    """
    merged = region.merged()
    wide = merged.sized(-(rule.width // 2)).sized(rule.width // 2)
    if wide.is_empty():
        return []
    found = merged.separation_check(wide, space, False, kdb.Metrics.Euclidian, None, rule.run + 1, None, False)

    # Keep one of the two mirrored pairs that a wide line beside a wide line gives
    pairs = {}
    for pair in found.each():
        pairs.setdefault(tuple(sorted([ends(pair.first), ends(pair.second)])), pair)
    return [pairs[key] for key in sorted(pairs)]


def ends(edge: kdb.Edge) -> tuple:
    """An edge's two end points in order, whichever way it runs."""
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def describe(pair: kdb.EdgePair, dbu: float) -> str:
    """An edge pair as its distance and the centre of its box, in um."""
    box = pair.bbox().to_dtype(dbu)
    centre = box.center()
    return f"{pair.distance() * dbu:.3f} um at ({centre.x:.3f}, {centre.y:.3f})"


def check(path: Path) -> dict[str, int]:
    """Judge every wide-line rule on the cell that a merged file is named after, print each rule's count, and raise CheckError on a space below a rule."""
    try:
        layout, cell = read_cell(path, path.stem)
    except LayoutError as error:
        raise CheckError(str(error)) from error
    kit = load_kit(KIT)
    counts, problems = {}, []

    # Run each rule on its layer, children flattened in
    for rule in RULES:
        layer = kit.layer(rule.layer)
        space = kit.value(rule.name)
        index = layout.find_layer(layer.number, layer.datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        found = violations(region, rule, space)
        counts[rule.name] = len(found)
        print(f"wide_space_check: {cell.name}: {rule.name}: {len(found)} space(s) under {space / 1000:.3f} um beside {rule.layer} wider than {rule.width / 1000:.2f} um")

        # Name each space found
        for pair in found:
            problems.append(f"{cell.name}/{rule.name}: {describe(pair, layout.dbu)}")

    if problems:
        raise CheckError("; ".join(problems))
    return counts


def main(argv: list[str]) -> int:
    if not argv or any(word.startswith("-") for word in argv):
        print("wide_space_check: FAIL: usage: wide_space_check.py GDS [GDS ...]")
        return 1

    # Judge every file, and fail if any fails
    failed = 0
    for word in argv:
        try:
            check(Path(word))
        except CheckError as error:
            print(f"wide_space_check: FAIL: {error}")
            failed += 1
    if failed:
        print(f"wide_space_check: FAIL: {failed} of {len(argv)} file(s)")
        return 1
    print(f"wide_space_check: PASS: {len(argv)} file(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
