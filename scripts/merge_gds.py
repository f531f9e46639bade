"""Merge per-cell GDS files into one hierarchy.

    python scripts/merge_gds.py OUT.gds PARTS

PARTS lists one GDS file per line, each holding one cell whose children are
references. The merged file must leave no reference unresolved.
"""

import sys
from pathlib import Path

import klayout.db as kdb


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    output, listing = Path(argv[0]), Path(argv[1])
    layout = kdb.Layout()

    # Read every part into one layout
    files = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not files:
        print(f"merge_gds: {listing} lists no file", file=sys.stderr)
        return 1
    repeated = sorted({name for name in files if files.count(name) > 1})
    if repeated:
        print(f"merge_gds: {listing} lists {', '.join(repeated)} more than once", file=sys.stderr)
        return 1
    for name in files:
        layout.read(name)

    # Refuse a reference left without its cell
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        print(f"merge_gds: no file defines {', '.join(sorted(ghosts))}", file=sys.stderr)
        return 1
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        print(f"merge_gds: expected one top cell, found {', '.join(tops)}", file=sys.stderr)
        return 1
    layout.write(str(output))
    print(f"merge_gds: {output} from {len(files)} files, top cell {tops[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
