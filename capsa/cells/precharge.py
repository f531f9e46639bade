"""Bit-line precharge and equaliser."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.primitives import MosArray
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.precharge"

# Port order of the cell
PORTS = ["BL", "BLB", "PCHB", "VDD"]

# Net of each diffusion column of the device row, left to right
COLUMNS = ("VDD", "BL", "BLB", "VDD")

# Clearances from the array's bottom tap strap above the cell: its substrate
# ties' Activ and pSD begin 105 nm and 75 nm above the shared edge, and its
# Metal1 rails 150 nm above it.
STRAP_ACTIV = 105
STRAP_IMPLANT = 75
STRAP_METAL1 = 150


@dataclass(frozen=True)
class Precharge:
    """Two PMOS pull-ups and an equaliser on BL and BLB, gated by PCHB, under one column."""

    frame: ColumnFrame
    width: float = 0.8
    length: float = 0.13
    label: bool = True
    name: str = "precharge"

    def __post_init__(self):
        self.frame.check_fits(self.row, "width", self.width)

    @property
    def tech(self):
        return self.frame.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def row(self) -> MosArray:
        """The pull-up, the equaliser and the other pull-up on one diffusion: VDD, BL, BLB, VDD."""
        return self.frame.device_row("sg13_lv_pmos", self.width, self.length, 3)

    # Plan in nanometres

    @property
    def row_left(self) -> int:
        return (self.frame.width - self.row.total_length) // 2

    @property
    def row_y(self) -> int:
        """Centre line of the device row, clear of the VDD rail and its well tie below."""
        row, rule = self.row, self.rule
        rail = self.frame.rail("well")
        tie = self.frame.tie("well")
        tie_top = rail // 2 + tie.pad // 2
        implant = row.draw().region("pSD").bbox().top
        lowest = max(
            rail + rule("M1.e") + row.pad_reach,
            tie_top + rule("Act.b") + row.half_height,
            tie_top + rule("pSD.d1") + implant,
            tie_top + rule("Gat.d") + row.width_nm // 2 + row.endcap,
        )
        return up(lowest, 2 * self.tech.grid)

    @property
    def bar_bottom(self) -> int:
        """Bottom of the gate bar above the row, Cnt.e and Gat.d clear of the channel."""
        row = self.row
        return self.row_y + row.half_height + max(self.rule("Gat.d"), self.rule("Cnt.e") - self.rule("Cnt.d"))

    @property
    def bar_height(self) -> int:
        return self.rule("Cnt.a") + 2 * self.rule("Cnt.d")

    @property
    def height(self) -> int:
        """Top edge, clear of the tap strap above by the rules it shares with this cell."""
        row, rule = self.row, self.rule
        implant = row.draw().region("pSD").bbox().top
        well = row.draw().region("NWell").bbox().top
        top = max(
            self.row_y + implant + rule("pSD.b") - STRAP_IMPLANT,
            self.row_y + well + rule("NW.f") - STRAP_ACTIV,
            self.bar_bottom + self.bar_height + rule("M1.b") - STRAP_METAL1,
        )
        return up(top, 2 * self.tech.grid)

    # Views

    def parts(self) -> list:
        return [self.row, self.frame.tie("well")]

    def spice(self) -> str:
        row = self.row
        device = MosArray(row.device, row.width, row.length, 1, kit=row.kit)
        devices = [
            device.spice_device("XPUBL", "BL", "PCHB", "VDD", "VDD"),
            device.spice_device("XEQ", "BL", "PCHB", "BLB", "VDD"),
            device.spice_device("XPUBLB", "BLB", "PCHB", "VDD", "VDD"),
        ]
        return spice_subckt(self.name, PORTS, devices, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        rail = self.route_supply(drawing)
        self.place_devices(drawing)
        bar = self.connect_poly(drawing)
        lines = self.connect_bit_lines(drawing)
        self.add_well(drawing)
        self.add_ports(drawing, rail, bar, lines)
        return drawing

    def route_supply(self, drawing: Drawing) -> kdb.Box:
        return self.frame.supply_rail(drawing, "well", 0)

    def place_devices(self, drawing: Drawing) -> None:
        drawing.place(self.row.draw(), kdb.Trans(self.row_left, self.row_y))

    def column_x(self, index: int) -> int:
        return self.row_left + self.row.contact_columns()[index]

    def connect_poly(self, drawing: Drawing) -> kdb.Box:
        """Run the three gates up into a contacted bar under the full-width PCHB line; return the line."""
        row = self.row
        bottom, top = self.bar_bottom, self.bar_bottom + self.bar_height
        for finger in range(row.fingers):
            left = self.row_left + row.gate_left(finger)
            drawing.box("GatPoly", left, self.row_y + row.width_nm // 2, left + row.length_nm, top)
        left = self.row_left + row.gate_left(0)
        right = self.row_left + row.gate_left(row.fingers - 1) + row.length_nm
        drawing.box("GatPoly", left, bottom, right, top)

        # Contact the bar along its length
        contact, space, enclosure = self.rule("Cnt.a"), self.rule("Cnt.b"), self.rule("Cnt.d")
        count = (right - left - 2 * enclosure + space) // (contact + space)
        first = (left + right - (count - 1) * (contact + space)) // 2
        middle = (bottom + top) // 2
        for index in range(count):
            x = first + index * (contact + space)
            drawing.box("Cont", x - contact // 2, middle - contact // 2, x + contact // 2, middle + contact // 2)
        return drawing.box("Metal1", 0, bottom, self.frame.width, top)

    def connect_bit_lines(self, drawing: Drawing) -> dict:
        """Join the BL and BLB columns to their Metal2 lines, and the VDD columns down to the rail."""
        rule = self.rule
        lines = self.frame.bit_lines(drawing, self.height)
        via, endcap = rule("V1.a") // 2, rule("M2.c1")
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        half_line = rule("M2.a") // 2
        y = self.row_y
        for index, net in enumerate(COLUMNS):
            x = self.column_x(index)
            if net == "VDD":
                drawing.box("Metal1", x - strip, self.frame.rail("well") // 2, x + strip, y)
                continue
            line = lines[net].center().x
            drawing.box("Via1", x - via, y - via, x + via, y + via)
            drawing.box("Metal2", min(x - via - endcap, line - half_line), y - half_line, max(x + via + endcap, line + half_line), y + half_line)
        return lines

    def add_well(self, drawing: Drawing) -> None:
        """One NWell band from the rail up past the row, NW.f clear of the strap's substrate ties."""
        top = self.height + STRAP_ACTIV - self.rule("NW.f")
        drawing.box("NWell", 0, 0, self.frame.width, top)

    def add_ports(self, drawing: Drawing, rail: kdb.Box, bar: kdb.Box, lines: dict) -> None:
        for name in ("BL", "BLB"):
            drawing.port(name, "Metal2", lines[name], label=self.label)
        drawing.port("PCHB", "Metal1", bar, direction="INPUT", label=self.label)
        drawing.port("VDD", "Metal1", rail, use="POWER", label=self.label)
