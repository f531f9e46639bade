"""Columns with their periphery."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.array import MIRROR, BitcellArray
from capsa.cells.bitcell import BitcellCore, up
from capsa.cells.column import ColumnFrame
from capsa.cells.precharge import Precharge
from capsa.cells.write_driver import WriteDriver
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.column_pair"


@dataclass(frozen=True)
class ColumnPair:
    """An array of a few rows with a precharge-equaliser and a write driver under each column.

    The periphery stacks below the array's bottom strap, the write driver at
    the bottom, and odd columns are mirrored as the array mirrors them.
    """

    name: str
    core: BitcellCore
    rows: int = 4
    columns: int = 2

    def __post_init__(self):
        if self.columns % 2:
            raise RuleError(f"{self.name}: columns = {self.columns}: mirrored columns come in pairs")

    @property
    def tech(self):
        return self.core.tech

    @property
    def frame(self) -> ColumnFrame:
        return ColumnFrame(self.core)

    @property
    def array(self) -> BitcellArray:
        return BitcellArray(f"{self.name}_array", self.core, self.rows, self.columns, label=False)

    @property
    def precharge(self) -> Precharge:
        """Unlabelled cells take names of their own, so they don't overwrite the signed-off cells' files."""
        return Precharge(self.frame, label=False, name=f"{self.name}_precharge")

    @property
    def write_driver(self) -> WriteDriver:
        return WriteDriver(self.frame, label=False, name=f"{self.name}_write_driver")

    @property
    def ports(self) -> list[str]:
        words = [f"WL[{row}]" for row in range(self.rows)] + [f"DIN[{column}]" for column in range(self.columns)]
        return words + ["PCHB", "CLK", "WEN", "VDD", "VSS"]

    def parts(self) -> list:
        parts = {}
        for part in [*self.array.parts(), self.array, *self.precharge.parts(), self.precharge, *self.write_driver.parts(), self.write_driver]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def column_transform(self, column: int, y: int) -> kdb.Trans:
        width = self.frame.width
        if column % 2:
            return kdb.Trans(kdb.Vector((column + 1) * width, y)) * MIRROR
        return kdb.Trans(column * width, y)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        driver, precharge = self.write_driver.draw(), self.precharge.draw()
        base = self.write_driver.height + self.precharge.height

        # Stack the periphery under each column, then the array on top
        for column in range(self.columns):
            drawing.place(driver, self.column_transform(column, 0))
            drawing.place(precharge, self.column_transform(column, self.write_driver.height))
        array = self.array.draw()
        drawing.place(array, kdb.Trans(0, base))
        self.join_supplies(drawing)
        self.add_ports(drawing, array, driver, precharge, base)
        return drawing

    def join_supplies(self, drawing: Drawing) -> None:
        """Strap each write driver's VDD up to the precharge rail on Metal4.

        The precharge's well joins the array's wells, but the driver's wells lie
        below its VSS rail, so a strap over the driver joins them as the tile's
        supply grid will.
        """
        register = self.write_driver.register
        rule = self.tech.value
        x = register.column_x(3)
        bottom = register.plan()["rails"][3]
        top = self.write_driver.height + self.frame.rail("well") // 2
        half, via = rule("M4.a") // 2, rule("V3.a") // 2
        endcap = via + rule("M4.c1")

        # Keep the pads on the rail narrow, clear of the bit lines beside them
        reach = up(-(-rule("M2.d") // rule("M2.a")), 2 * self.tech.grid) // 2
        for column in range(self.columns):
            shapes = [("Via3", via, via, bottom), ("Via3", via, via, top), ("Via2", via, via, top), ("Via1", via, via, top)]
            shapes += [("Metal2", half, reach, top), ("Metal3", half, reach, top)]
            transform = self.column_transform(column, 0)
            for layer, across, along, y in shapes:
                drawing.box(layer, *self.moved(transform, kdb.Box(x - across, y - along, x + across, y + along)))
            drawing.box("Metal4", *self.moved(transform, kdb.Box(x - half, bottom - endcap, x + half, top + endcap)))

    @staticmethod
    def moved(transform: kdb.Trans, box: kdb.Box) -> tuple:
        placed = box.transformed(transform)
        return placed.left, placed.bottom, placed.right, placed.top

    def add_ports(self, drawing: Drawing, array: Drawing, driver: Drawing, precharge: Drawing, base: int) -> None:
        """Label the word lines and supplies of the array, and the periphery's inputs and supplies."""
        for port in array.ports:
            if port.name.startswith("WL") or port.name in ("VDD", "VSS"):
                drawing.port(port.name, port.layer, port.box.moved(0, base), direction=port.direction, use=port.use)
        for column in range(self.columns):
            transform = self.column_transform(column, 0)
            for port in driver.ports:
                if port.name == "DIN":
                    drawing.port(f"DIN[{column}]", port.layer, port.box.transformed(transform), direction=port.direction)
                elif port.name in ("CLK", "WEN", "VDD", "VSS") and column == 0:
                    box = port.box if port.name in ("VDD", "VSS") else kdb.Box(0, port.box.bottom, self.columns * self.frame.width, port.box.top)
                    drawing.port(port.name, port.layer, box, direction=port.direction, use=port.use)
        for port in precharge.ports:
            if port.name in ("PCHB", "VDD"):
                box = kdb.Box(0, port.box.bottom, self.columns * self.frame.width, port.box.top).moved(0, self.write_driver.height)
                drawing.port(port.name, port.layer, box, direction=port.direction, use=port.use)

    def spice(self) -> str:
        """Every child's subcircuit, then the columns' instances."""
        array, precharge, driver = self.array, self.precharge, self.write_driver
        instances = [f"XARRAY {' '.join(array.ports)} {array.name}"]
        for column in range(self.columns):
            instances.append(f"XPRECHARGE{column} BL[{column}] BLB[{column}] PCHB VDD {precharge.name}")
            instances.append(f"XDRIVER{column} BL[{column}] BLB[{column}] DIN[{column}] CLK WEN VDD VSS {driver.name}")
        return array.spice() + precharge.spice() + driver.spice() + spice_subckt(self.name, self.ports, instances, GENERATOR)
