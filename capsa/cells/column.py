"""Column periphery frame."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import BitcellCore, up
from capsa.primitives import MosArray, TapStrap
from capsa.tech import RuleError
from capsa.views import Drawing


@dataclass(frozen=True)
class ColumnFrame:
    """Where the cells under one column of the array put their bit lines, rails and edges.

    A periphery cell spans x from 0 to the core's width and is mirrored in odd
    columns, as the array places its cores. BL and BLB run on Metal2 from the
    cell's bottom edge to its top edge at the core's bit-line positions, so the
    cells of a column stack on them. A cell keeps every other shape margin
    clear of its left and right edges. A supply rail at a top or bottom edge
    spans the full width with its tie's NWell or pSD band, so that
    neighbours and the next cell join it.
    """

    core: BitcellCore

    @property
    def tech(self):
        return self.core.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def width(self) -> int:
        return self.core.plan().width

    @property
    def bitline(self) -> int:
        """Centre of BL in an even column."""
        return self.core.plan().bitline

    @property
    def bitline_bar(self) -> int:
        """Centre of BLB in an even column."""
        return self.core.plan().mirror_x(self.core.plan().bitline)

    @property
    def centre(self) -> int:
        return self.core.plan().centre

    @property
    def margin(self) -> int:
        """Clearance of any shape from a left or right edge that a mirrored neighbour shares."""
        return up(max(self.rule(name) for name in ("Act.b", "pSD.b", "M1.b", "M2.b", "Gat.b", "Cnt.b")) // 2, self.tech.grid)

    def rail(self, kind: str) -> int:
        """Height of a supply rail, which holds its tie's implant or NWell inside the cell."""
        tie = self.tie(kind).draw()
        reach = tie.region("NWell" if kind == "well" else "pSD").bbox().top
        return up(2 * max(reach, self.tie(kind).metal_half_height), 2 * self.tech.grid)

    def bit_lines(self, drawing: Drawing, height: int) -> dict:
        """Draw BL and BLB on Metal2 from the bottom edge to the top edge; return their boxes."""
        half = self.rule("M2.a") // 2
        boxes = {}
        for name, x in (("BL", self.bitline), ("BLB", self.bitline_bar)):
            boxes[name] = drawing.box("Metal2", x - half, 0, x + half, height)
        return boxes

    def device_row(self, device: str, width: float, length: float, fingers: int) -> MosArray:
        """A row of devices with as many contact rows as its width holds."""
        single = MosArray(device, width, length, fingers, kit=self.core.kit)
        return MosArray(device, width, length, fingers, contact_rows=single.contact_rows_fitting, kit=single.kit)

    def check_fits(self, row: MosArray, parameter: str, value: float):
        """Refuse a device row wider than the column less its margins."""
        if row.total_length > self.width - 2 * self.margin:
            raise RuleError(f"{parameter} = {value} um: the device row is wider than the column less its margins")

    def tie(self, kind: str, columns: int = 1) -> TapStrap:
        """A tie strap across the width of some columns, inset so a well tie's NWell stays inside the cell."""
        inset = max(self.margin, self.rule("NW.e")) if kind == "well" else self.margin
        return TapStrap(kind, (columns * self.width - 2 * inset) / 1000, kit=self.core.kit)

    def supply_rail(self, drawing: Drawing, kind: str, bottom: int, columns: int = 1, start: int = 0) -> kdb.Box:
        """A Metal1 rail across the full width of some columns from start with its tie strap inside; return the rail.

        A well rail is N+ in an NWell band across the width, a substrate rail P+
        in a pSD band across the width, so both join the neighbours' bands.
        """
        tie = self.tie(kind, columns)
        width = columns * self.width
        left = start + (width - tie.length_nm) // 2
        height = self.rail(kind)
        middle = bottom + height // 2
        drawing.place(tie.draw(), kdb.Trans(left, middle))
        band = tie.draw().region("NWell" if kind == "well" else "pSD").bbox().moved(left, middle)
        drawing.box("NWell" if kind == "well" else "pSD", start, band.bottom, start + width, band.top)
        return drawing.box("Metal1", start, bottom, start + width, bottom + height)
