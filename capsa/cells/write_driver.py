"""Bit-line write driver."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.cells.flip_flop import FlipFlop
from capsa.primitives import MosArray
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.write_driver"

# Port order of the cell
PORTS = ["BL", "BLB", "DIN", "CLK", "WEN", "VDD", "VSS"]

# Net of each diffusion column and gate of the pull-down row, left to right
COLUMNS = ("BL", "BLMID", "VSS", "BLBMID", "BLB")
GATES = ("WEN", "QB", "Q", "WEN")

# Width of the CLK and WEN lines that run across every column
LINE_WIDTH = 300


@dataclass(frozen=True)
class WriteDriver:
    """The DIN register and two NMOS stacks that pull BL or BLB low while WEN is high."""

    frame: ColumnFrame
    width: float = 1.0
    length: float = 0.13
    label: bool = True
    name: str = "write_driver"

    def __post_init__(self):
        self.frame.check_fits(self.row, "width", self.width)

    @property
    def tech(self):
        return self.frame.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def register(self) -> FlipFlop:
        """The DIN register, unlabelled under a name of its own, apart from the signed-off flip_flop."""
        return FlipFlop(self.frame, label=False, name=f"{self.name}_register")

    @property
    def row(self) -> MosArray:
        """Both stacks on one diffusion: BL, WEN, QB, VSS, Q, WEN, BLB."""
        return self.frame.device_row("sg13_lv_nmos", self.width, self.length, 4)

    # Plan in nanometres

    @property
    def row_left(self) -> int:
        """Centre the row's VSS column on the column's centre line."""
        return self.frame.centre - self.row.contact_columns()[2]

    def gate_x(self, index: int) -> int:
        return self.row_left + self.row.gate_left(index) + self.row.length_nm // 2

    def column_x(self, index: int) -> int:
        return self.row_left + self.row.contact_columns()[index]

    @property
    def clock_line(self) -> kdb.Box:
        """CLK on Metal3 along the bottom edge, inside the register's free band."""
        bottom = self.rule("M3.b") // 2
        top = bottom + LINE_WIDTH
        if top > self.register.clock_band:
            raise RuleError(f"{self.name}: the CLK line does not fit under the register's D riser")
        return kdb.Box(0, bottom, self.frame.width, top)

    @property
    def q_level(self) -> int:
        """Q turns towards its gate on Metal3 just above the register."""
        return self.register.height + self.rule("M3.b") + self.rule("M3.a") // 2

    @property
    def qb_level(self) -> int:
        return self.q_level + self.rule("M3.a") + self.rule("M3.b")

    @property
    def enable_level(self) -> int:
        """Centre of the WEN line, which also holds the row's gate contacts."""
        return self.qb_level + self.rule("M3.a") // 2 + self.rule("M3.b") + LINE_WIDTH // 2

    @property
    def row_y(self) -> int:
        """Centre of the pull-down row, its Activ Cnt.e and its pads M1.b clear of the gate contacts."""
        row = self.row
        pad = self.register.pad_height // 2
        lowest = max(
            self.enable_level + self.rule("Cnt.a") // 2 + self.rule("Cnt.e") + row.half_height,
            self.enable_level + pad + self.rule("M1.b") + row.pad_reach,
        )
        return up(lowest, 2 * self.tech.grid)

    @property
    def tie_y(self) -> int:
        """Centre of the VSS tie above the row."""
        row, tie = self.row, self.frame.tie("substrate")
        reach = tie.draw().region("pSD").bbox().top
        distance = max(
            row.half_height + self.rule("Act.b") + tie.pad // 2,
            row.half_height + self.rule("pSD.d") + reach,
            row.width_nm // 2 + self.rule("pSD.j") + reach,
            row.width_nm // 2 + row.endcap + self.rule("Gat.d") + tie.pad // 2,
            row.pad_reach + self.rule("M1.b") + self.frame.rail("substrate") // 2,
        )
        return up(self.row_y + distance, 2 * self.tech.grid)

    @property
    def height(self) -> int:
        """Top edge, NW.f clear of the tie and M1.e clear of the rail, for a well rail above.

        The rail and the well rail of the cell above are both wider than 0.3 um
        and run the full width, so their space is M1.e, not M1.b.
        """
        tie = self.frame.tie("substrate")
        top = max(
            self.tie_y + tie.pad // 2 + self.rule("NW.f"),
            self.tie_y + self.frame.rail("substrate") // 2 + self.rule("M1.e"),
        )
        return up(top, 2 * self.tech.grid)

    # Views

    def parts(self) -> list:
        parts = {}
        for part in [*self.register.parts(), self.register, self.row, self.frame.tie("substrate")]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def spice(self) -> str:
        row = self.row
        device = MosArray(row.device, row.width, row.length, 1, kit=row.kit)
        lines = [
            f"XREGISTER DIN CLK Q QB VDD VSS {self.register.name}",
            device.spice_device("XBLENABLE", "BL", "WEN", "BLMID", "VSS"),
            device.spice_device("XBLDATA", "BLMID", "QB", "VSS", "VSS"),
            device.spice_device("XBLBDATA", "BLBMID", "Q", "VSS", "VSS"),
            device.spice_device("XBLBENABLE", "BLB", "WEN", "BLBMID", "VSS"),
        ]
        return self.register.spice() + spice_subckt(self.name, PORTS, lines, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        register = self.place_register(drawing)
        self.place_devices(drawing)
        rail = self.route_supply(drawing)
        self.connect_poly(drawing)
        self.connect_register(drawing, register)
        enable = self.route_enable(drawing)
        lines = self.connect_bit_lines(drawing)
        self.add_ports(drawing, register, rail, enable, lines)
        return drawing

    def place_register(self, drawing: Drawing) -> Drawing:
        register = self.register.draw()
        drawing.place(register, kdb.Trans(0, 0))
        line = self.clock_line
        drawing.box("Metal3", line.left, line.bottom, line.right, line.top)
        return register

    def place_devices(self, drawing: Drawing) -> None:
        drawing.place(self.row.draw(), kdb.Trans(self.row_left, self.row_y))

    def route_supply(self, drawing: Drawing) -> kdb.Box:
        """The VSS rail above the row, and the row's middle column up to it."""
        rail = self.frame.supply_rail(drawing, "substrate", self.tie_y - self.frame.rail("substrate") // 2)
        half = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        x = self.column_x(2)
        drawing.box("Metal1", x - half, self.row_y, x + half, self.tie_y)
        return rail

    def connect_poly(self, drawing: Drawing) -> None:
        """Run each gate down to a contact on the WEN line's level."""
        length = self.row.length_nm
        for index in range(self.row.fingers):
            x = self.gate_x(index)
            drawing.box("GatPoly", x - length // 2, self.enable_level, x + length // 2, self.row_y)
            self.register.gate_contact(drawing, x, self.enable_level)

    def connect_register(self, drawing: Drawing, register: Drawing) -> None:
        """Bring Q and QB up from the register, across on Metal3 and down on Metal2 to their gates."""
        half3, half2 = self.rule("M3.a") // 2, self.rule("M2.a") // 2
        endcap = self.rule("V2.a") // 2 + self.rule("M3.c1")
        for net, level in (("Q", self.q_level), ("QB", self.qb_level)):
            port = next(port for port in register.ports if port.name == net)
            start = port.box.center().x
            gate = self.gate_x(GATES.index(net))
            drawing.box("Metal3", start - half3, port.box.top - 1, start + half3, level + half3)
            drawing.box("Metal3", min(start, gate) - endcap, level - half3, max(start, gate) + endcap, level + half3)
            self.register.via(drawing, "Via2", gate, level)
            drawing.box("Metal2", gate - half2, level - endcap, gate + half2, self.enable_level + endcap)

    def route_enable(self, drawing: Drawing) -> kdb.Box:
        """The WEN line across the column, with a via stack down to each WEN gate."""
        line = drawing.box("Metal3", 0, self.enable_level - LINE_WIDTH // 2, self.frame.width, self.enable_level + LINE_WIDTH // 2)
        side = up(int(self.rule("M2.d") ** 0.5) + 1, 2 * self.tech.grid)
        for index, net in enumerate(GATES):
            if net != "WEN":
                continue
            x = self.gate_x(index)
            self.register.via(drawing, "Via2", x, self.enable_level)
            drawing.box("Metal2", x - side // 2, self.enable_level - side // 2, x + side // 2, self.enable_level + side // 2)
        return line

    def connect_bit_lines(self, drawing: Drawing) -> dict:
        """Via the BL and BLB columns up to Metal2 and join them to the lines that leave at the top."""
        half, endcap = self.rule("M2.a") // 2, self.rule("V1.a") // 2 + self.rule("M2.c1")
        lines = {}
        for net, x in (("BL", self.frame.bitline), ("BLB", self.frame.bitline_bar)):
            column = self.column_x(COLUMNS.index(net))
            self.register.via(drawing, "Via1", column, self.row_y)
            drawing.box("Metal2", min(column - endcap, x - half), self.row_y - half, max(column + endcap, x + half), self.row_y + half)
            lines[net] = drawing.box("Metal2", x - half, self.row_y - half, x + half, self.height)
        return lines

    def add_ports(self, drawing: Drawing, register: Drawing, rail: kdb.Box, enable: kdb.Box, lines: dict) -> None:
        for name in ("BL", "BLB"):
            drawing.port(name, "Metal2", lines[name], label=self.label)
        for port in register.ports:
            if port.name == "D":
                drawing.port("DIN", port.layer, port.box, direction="INPUT", label=self.label)
            elif port.name in ("VDD", "VSS"):
                drawing.port(port.name, port.layer, port.box, use=port.use, label=self.label)
        drawing.port("CLK", "Metal3", self.clock_line, direction="INPUT", label=self.label)
        drawing.port("WEN", "Metal3", enable, direction="INPUT", label=self.label)
        drawing.port("VSS", "Metal1", rail, use="GROUND", label=self.label)
