"""Bit-cell array."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import BitcellCore, BitcellStrap, CorePlan
from capsa.tech import RuleError, nm
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.array"

# Mirror about the y axis, for every odd column
MIRROR = kdb.Trans.M90


def port_names(rows: int, columns: int) -> list[str]:
    """Port order of an array: bit-line pairs by column, word lines by row, supplies."""
    names = []
    for column in range(columns):
        names += [f"BL[{column}]", f"BLB[{column}]"]
    names += [f"WL[{row}]" for row in range(rows)]
    return names + ["VDD", "VSS"]


@dataclass(frozen=True)
class BitcellArray:
    """Rows by columns of one bit-cell core, with tap straps and a VDD bus.

    Odd columns are mirrored, so that neighbours share their edge pads and
    each word line meets the next column's at the same height. A strap lies
    below the first row and above every group of rows_per_strap rows, and the
    VDD bus runs above the top strap. wired, one entry per column, draws
    that column's cores wired to hold a zero or a one, or as data cores
    where the entry is empty.
    """

    name: str
    core: BitcellCore
    rows: int
    columns: int
    rows_per_strap: int = 2
    bus_width: float = 0.6
    label: bool = True
    wired: tuple[str, ...] = ()

    def __post_init__(self):
        for field_name in ("rows", "columns", "rows_per_strap"):
            value = getattr(self, field_name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RuleError(f"{self.name}: {field_name} = {value!r}: an array needs a whole number of at least 1")
        if self.wired and len(self.wired) != self.columns:
            raise RuleError(f"{self.name}: wired has {len(self.wired)} entries for {self.columns} columns")
        tech = self.core.tech
        least = tech.value("M3.a")
        if nm(self.bus_width) < least or nm(self.bus_width) % (2 * tech.grid):
            raise RuleError(f"{self.name}: bus_width = {self.bus_width} um must be at least M3.a ({least / 1000} um) and a multiple of 10 nm")

        # Hold every NMOS within LU.b of a strap
        rule = tech.rule("LU.b")
        reach = (self.rows_per_strap * self.plan.height + 1) // 2 + self.strap.height
        if reach > rule.value:
            raise RuleError(f"{self.name}: rows_per_strap = {self.rows_per_strap} puts NMOS {reach / 1000} um from a tie, over {rule.name} ({rule.text}, {rule.value / 1000} um)")

    @property
    def tech(self):
        return self.core.tech

    @property
    def plan(self) -> CorePlan:
        return self.core.plan()

    @property
    def strap(self) -> BitcellStrap:
        return BitcellStrap(self.core)

    @property
    def ports(self) -> list[str]:
        return port_names(self.rows, self.columns)

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    def column_core(self, column: int) -> BitcellCore:
        """The core of a column, wired where the column asks."""
        wired = self.wired[column] if self.wired else ""
        return BitcellCore(self.core.sizing, self.core.kit, wired)

    @property
    def cores(self) -> list[BitcellCore]:
        """Each distinct core of the columns, in column order."""
        return list({self.column_core(column).name: self.column_core(column) for column in range(self.columns)}.values())

    # Placement

    def strap_rows(self) -> list[int]:
        """The row count below each strap, from the bottom strap up."""
        groups = range(0, self.rows, self.rows_per_strap)
        return [0] + [min(start + self.rows_per_strap, self.rows) for start in groups]

    def row_bottom(self, row: int) -> int:
        """Bottom of a row: the rows below it and a strap under each group up to it."""
        straps = row // self.rows_per_strap + 1
        return row * self.plan.height + straps * self.strap.height

    def strap_bottom(self, index: int) -> int:
        below = self.strap_rows()[index]
        return below * self.plan.height + index * self.strap.height

    def column_transform(self, column: int, y: int) -> kdb.Trans:
        """Place column k from its left edge, mirrored when k is odd."""
        width = self.plan.width
        if column % 2:
            return kdb.Trans(kdb.Vector((column + 1) * width, y)) * MIRROR
        return kdb.Trans(column * width, y)

    def column_x(self, column: int, x: int) -> int:
        """Array x of a core x in column k."""
        width = self.plan.width
        if column % 2:
            return (column + 1) * width - x
        return column * width + x

    @property
    def top(self) -> int:
        """Top of the VDD bus, the array's top edge."""
        return self.bus_bottom + nm(self.bus_width)

    @property
    def bus_bottom(self) -> int:
        """The bus sits a wide-line space above the top strap's Metal3."""
        return self.strap_bottom(len(self.strap_rows()) - 1) + self.strap.height + max(self.rule("M3.b"), self.rule("M3.e"))

    # Layout

    def parts(self) -> list:
        """Every cell drawn for this one, leaves first, each once."""
        parts = {}
        for part in [*self.core.devices().values(), *self.strap.ties().values(), *self.cores, self.strap]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_cores(drawing)
        self.place_straps(drawing)
        self.route_vdd_bus(drawing)
        self.add_ports(drawing)
        return drawing

    def place_cores(self, drawing: Drawing) -> None:
        drawn = {core.name: core.draw() for core in self.cores}
        for row in range(self.rows):
            for column in range(self.columns):
                drawing.place(drawn[self.column_core(column).name], self.column_transform(column, self.row_bottom(row)))

    def place_straps(self, drawing: Drawing) -> None:
        strap = self.strap.draw()
        for index in range(len(self.strap_rows())):
            for column in range(self.columns):
                drawing.place(strap, self.column_transform(column, self.strap_bottom(index)))

    def route_vdd_bus(self, drawing: Drawing) -> None:
        """Carry each VDD line above the top strap and join them on a Metal3 bus."""
        rule = self.rule
        plan = self.plan
        half_line = rule("M2.a") // 2
        half_via = rule("V2.a") // 2
        strap_top = self.bus_bottom - max(rule("M3.b"), rule("M3.e"))
        bus_top = self.top
        via_y = (self.bus_bottom + bus_top) // 2
        line_top = via_y + half_via + rule("V2.c1")
        for column in range(self.columns):
            x = self.column_x(column, plan.centre)
            drawing.box("Metal2", x - half_line, strap_top, x + half_line, line_top)
            drawing.box("Via2", x - half_via, via_y - half_via, x + half_via, via_y + half_via)
        drawing.box("Metal3", 0, self.bus_bottom, self.columns * plan.width, bus_top)

    def add_ports(self, drawing: Drawing) -> None:
        """Label bit lines at the bottom edge, word lines at the left edge, and the supplies."""
        rule = self.rule
        plan = self.plan
        strap = self.strap.height

        # Bit lines on Metal2 across the bottom strap
        half = rule("M2.a") // 2
        for column in range(self.columns):
            for name, x in ((f"BL[{column}]", plan.bitline), (f"BLB[{column}]", plan.mirror_x(plan.bitline))):
                middle = self.column_x(column, x)
                drawing.port(name, "Metal2", kdb.Box(middle - half, 0, middle + half, strap), label=self.label)

        # Word lines on the left segment of column 0
        half = rule("M3.a") // 2
        for row in range(self.rows):
            y = self.row_bottom(row) + plan.wl_left
            drawing.port(f"WL[{row}]", "Metal3", kdb.Box(0, y - half, plan.centre, y + half), direction="INPUT", label=self.label)

        # Supplies: the bus and the bottom strap's Metal3
        width = self.columns * plan.width
        drawing.port("VDD", "Metal3", kdb.Box(0, self.bus_bottom, width, self.top), use="POWER", label=self.label)
        drawing.port("VSS", "Metal3", kdb.Box(0, 0, width, strap), use="GROUND", label=self.label)

    # Schematic

    def spice(self) -> str:
        """The cores' subcircuits, then the array of their instances."""
        blocks = [spice_subckt(core.name, ["BL", "BLB", "WL", "VDD", "VSS"], core.spice_devices(), GENERATOR) for core in self.cores]
        instances = []
        for row in range(self.rows):
            for column in range(self.columns):
                instances.append(f"Xrow{row}_column{column} BL[{column}] BLB[{column}] WL[{row}] VDD VSS {self.column_core(column).name}")
        blocks.append(spice_subckt(self.name, self.ports, instances, GENERATOR))
        return blocks[0] + "".join(block.split("\n", 1)[1] for block in blocks[1:])
