"""GDS files of the build."""

import fnmatch
from pathlib import Path

import klayout.db as kdb


class LayoutError(ValueError):
    """A GDS file that is missing or can't be read, lacks the cell asked for, or places cells it does not define."""


def read_cell(path: Path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS file and return its layout and the named cell, with every child defined."""
    if not path.is_file():
        raise LayoutError(f"{path} is missing")

    # Read the file
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from error

    # Find the cell by name, or the one cell that a pattern matches
    names = [cell.name for cell in layout.each_cell()]
    matches = fnmatch.filter(names, name) if "*" in name else [name] if name in names else []
    if len(matches) > 1:
        raise LayoutError(f"{name} matches {len(matches)} cells in {path}, {', '.join(sorted(matches))}, where one was expected")
    if not matches:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {name} in {path}, top cells {tops}")
    cell = layout.cell(matches[0])
    name = cell.name

    # Refuse children without a definition, as a file of one cell written alone has them
    ghosts = sorted(layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise LayoutError(f"{name} places cells that {path} does not define, {', '.join(ghosts)}")
    return layout, cell
