"""Guard ring continuity."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa.layout_file import LayoutError, read_cell  # noqa: E402
from capsa.tech import load_kit  # noqa: E402

KIT = "ihp-sg13g2"
LAYERS = ("Activ", "Metal1")


class CheckError(ValueError):
    """A ring that is not one closed loop per layer, or an input that can't be judged."""


@dataclass(frozen=True)
class Loops:
    """Merged polygons of one layer and the holes they hold."""

    polygons: int
    holes: tuple[kdb.Polygon, ...]


def loops(region: kdb.Region) -> Loops:
    """Count the merged polygons of a region and collect the holes of all of them."""
    # Merge with minimum coherence so that shapes touching only at a corner stay apart.
    # The default joins them, and a ring closed by a single corner point then counts as a loop.
    merged = region.merged(True, 0)

    # Take each hole as a polygon of its own
    holes = []
    for polygon in merged.each():
        for index in range(polygon.holes()):
            holes.append(kdb.Polygon(list(polygon.each_point_hole(index))))
    return Loops(polygons=merged.count(), holes=tuple(holes))


def um(box: kdb.DBox) -> str:
    """A box as its two corners in um."""
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def describe(name: str, found: Loops, dbu: float) -> str:
    """One line of what a layer holds, with each hole's box in um."""
    line = f"{name}: {found.polygons} polygon(s), {len(found.holes)} hole(s)"
    for hole in found.holes:
        line += f", hole {um(hole.bbox().to_dtype(dbu))}"
    return line


def problem(name: str, found: Loops) -> str | None:
    """Why a layer is not one closed loop, or None when it is."""
    if found.polygons == 0:
        return f"{name} has no shapes"
    if found.polygons > 1:
        return f"{name} forms {found.polygons} separate polygons, not one loop"
    if not found.holes:
        return f"{name} is open, its one polygon has no hole"
    if len(found.holes) > 1:
        return f"{name} has {len(found.holes)} holes, not one"
    return None


def inner_box(values: tuple[float, float, float, float]) -> kdb.DBox:
    """The inner box in um, refused unless its corners are finite and in order."""
    if len(values) != 4:
        raise CheckError(f"--inner takes four numbers LEFT BOTTOM RIGHT TOP, got {len(values)}")
    left, bottom, right, top = values
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"--inner {values} holds a value that is not a finite number")
    if left >= right or bottom >= top:
        raise CheckError(f"--inner {values} is not a box, it needs LEFT < RIGHT and BOTTOM < TOP")
    return kdb.DBox(left, bottom, right, top)


def check(path: Path, name: str, inner: tuple[float, float, float, float] | None = None) -> dict[str, Loops]:
    """Judge the ring of one cell, print what each layer holds, and raise CheckError on a fault."""
    box = inner_box(inner) if inner is not None else None
    try:
        layout, cell = read_cell(path, name)
    except LayoutError as error:
        raise CheckError(str(error)) from error
    name = cell.name
    kit = load_kit(KIT)

    # Find the loops of each layer, children flattened in
    found = {}
    for layer_name in LAYERS:
        layer = kit.layer(layer_name)
        index = layout.find_layer(layer.number, layer.datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        found[layer_name] = loops(region)
        print(f"guard_ring_check: {name}: {describe(layer_name, found[layer_name], layout.dbu)}")

    # Refuse any layer that is not one closed loop
    problems = [text for text in (problem(layer_name, found[layer_name]) for layer_name in LAYERS) if text]
    if problems:
        raise CheckError(" and ".join(problems))

    # Require the two holes to share some area
    holes = {layer_name: kdb.Region(found[layer_name].holes[0]) for layer_name in LAYERS}
    if (holes["Activ"] & holes["Metal1"]).is_empty():
        raise CheckError("the Activ loop and the Metal1 loop run round different areas, their holes do not overlap")

    # Require each hole to hold the inner box
    if box is not None:
        wanted = kdb.Region(box.to_itype(layout.dbu))
        if wanted.is_empty():
            raise CheckError(f"--inner {um(box)} rounds to an empty box on the {layout.dbu} um grid")
        outside = [layer_name for layer_name in LAYERS if not (wanted - holes[layer_name]).is_empty()]
        if outside:
            raise CheckError(f"the hole of {' and of '.join(outside)} does not hold the inner box {um(box)}")
    return found


def parse(argv: list[str]) -> tuple[Path, str, tuple[float, float, float, float] | None]:
    """GDS path, cell name and the inner box's four numbers, if given."""
    if len(argv) < 2 or argv[0].startswith("-") or argv[1].startswith("-"):
        raise CheckError("usage: guard_ring_check.py GDS CELL [--inner LEFT BOTTOM RIGHT TOP]")
    path, name, rest = Path(argv[0]), argv[1], argv[2:]
    if not rest:
        return path, name, None
    if rest[0] != "--inner":
        raise CheckError(f"unknown argument {rest[0]}")

    # Read exactly four numbers after --inner
    words = rest[1:]
    if len(words) != 4:
        raise CheckError(f"--inner takes four numbers LEFT BOTTOM RIGHT TOP, got {len(words)}")
    try:
        numbers = tuple(float(word) for word in words)
    except ValueError as error:
        raise CheckError(f"--inner {' '.join(words)} is not four numbers") from error
    return path, name, numbers


def main(argv: list[str]) -> int:
    try:
        path, name, inner = parse(argv)
        check(path, name, inner)
    except CheckError as error:
        print(f"guard_ring_check: FAIL: {error}")
        return 1
    print("guard_ring_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
