"""Stacked sense amplifiers."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.array import MIRROR
from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.cells.sense_amp import SenseAmp
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.sense_stack"

# Port order of the cell
PORTS = ["BL[0]", "BLB[0]", "BL[1]", "BLB[1]", "D", "DB", "SE", "DOUT[0]", "DOUT[1]", "VDD", "VSS"]

# Columns of the pair, and the amplifier that reads each
COLUMNS = (0, 1)
AMPLIFIERS = {0: "upper", 1: "lower"}


@dataclass(frozen=True)
class SenseStack:
    """Two sense amplifiers under one mirrored column pair, with the pair's bit lines run through both.

    The upper amplifier reads the even column as drawn. The lower one is
    mirrored about the pair's centre, so that its inputs fall on the odd
    column's bit lines. Every bit line leaves at both edges on Metal2 and
    passes the amplifiers on Metal4, which they leave free.
    """

    frame: ColumnFrame
    label: bool = True
    name: str = "sense_stack"

    @property
    def tech(self):
        return self.frame.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def amplifier(self) -> SenseAmp:
        """The amplifier, unlabelled under a name of its own, apart from the signed-off sense_amp."""
        return SenseAmp(self.frame, label=False, name=f"{self.name}_sense_amp")

    # Plan across the pair, in nanometres

    @property
    def width(self) -> int:
        return 2 * self.frame.width

    def bit_lines(self, column: int) -> dict:
        """Centres of a column's BL and BLB, the odd column mirrored about its left edge."""
        frame = self.frame
        if column % 2:
            return {f"BL[{column}]": self.width - frame.bitline, f"BLB[{column}]": self.width - frame.bitline_bar}
        return {f"BL[{column}]": frame.bitline, f"BLB[{column}]": frame.bitline_bar}

    def amplifier_dout(self, column: int) -> int:
        """Centre of the DOUT riser of the amplifier that reads a column."""
        port = next(port for port in self.amplifier.draw().ports if port.name == "DOUT")
        x = port.box.center().x
        return self.width - x if column % 2 else x

    def dout(self, column: int) -> int:
        """Centre of a column's DOUT on Metal4, as near its amplifier's riser as the odd column's BLB on Metal4 allows."""
        limit = self.width - self.frame.bitline_bar - self.rule("M4.a") - self.rule("M4.b")
        x = min(self.amplifier_dout(0), limit)
        return self.width - x if column % 2 else x

    # Plan up the stack, in nanometres

    @property
    def pad_reach(self) -> int:
        """Half the length of a via stack's Metal2 and Metal3 pads, one line wide, for M2.d and M3.d."""
        return up(-(-max(self.rule("M2.d"), self.rule("M3.d")) // self.rule("M2.a")), 2 * self.tech.grid) // 2

    @property
    def endcap(self) -> int:
        """A Via3's centre to the end of the Metal3 or Metal4 that lands on it."""
        return self.rule("V3.a") // 2 + self.rule("M4.c1")

    @property
    def band(self) -> int:
        """Height of a routing band under an amplifier: via stacks, then M3.b up to the DOUT riser's Via3."""
        height = self.frame.margin + 2 * self.pad_reach + self.rule("M3.b") + 2 * self.endcap
        return up(height, 2 * self.tech.grid)

    def plan(self) -> dict:
        """Heights of each band's via stacks and each amplifier's bottom edge, from the bottom edge up."""
        amplifier, grid = self.amplifier.height, 2 * self.tech.grid
        via = up(self.frame.margin + self.pad_reach, grid)
        plan = {"bottom_vias": via, "lower": self.band}
        plan["middle_vias"] = plan["lower"] + amplifier + via
        plan["upper"] = plan["lower"] + amplifier + self.band
        plan["top_vias"] = plan["upper"] + amplifier + via
        plan["height"] = plan["top_vias"] + via
        return plan

    @property
    def height(self) -> int:
        return self.plan()["height"]

    def amplifier_transform(self, column: int) -> kdb.Trans:
        """The upper amplifier as drawn, the lower one mirrored about the pair's centre."""
        plan = self.plan()
        if column % 2:
            return kdb.Trans(kdb.Vector(self.width, plan["lower"])) * MIRROR
        return kdb.Trans(0, plan["upper"])

    # Views

    def parts(self) -> list:
        parts = {}
        for part in [*self.amplifier.parts(), self.amplifier]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def spice(self) -> str:
        amplifier = self.amplifier
        lines = [
            f"X{AMPLIFIERS[column].upper()} BL[{column}] BLB[{column}] D DB SE DOUT[{column}] VDD VSS {amplifier.name}"
            for column in COLUMNS
        ]
        return amplifier.spice() + spice_subckt(self.name, PORTS, lines, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        amplifier = self.place_amplifiers(drawing)
        lines = self.route_bit_lines(drawing)
        lines |= self.route_outputs(drawing)
        self.add_ports(drawing, amplifier, lines)
        return drawing

    def place_amplifiers(self, drawing: Drawing) -> Drawing:
        amplifier = self.amplifier.draw()
        for column in COLUMNS:
            drawing.place(amplifier, self.amplifier_transform(column))
        return amplifier

    def via_stack(self, drawing: Drawing, x: int, y: int) -> None:
        """Via2 and Via3 on a bit line, in a Metal3 pad along it."""
        half, reach = self.rule("M3.a") // 2, self.pad_reach
        drawing.box("Metal3", x - half, y - reach, x + half, y + reach)
        for layer, size in (("Via2", self.rule("V2.a")), ("Via3", self.rule("V3.a"))):
            drawing.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def route_bit_lines(self, drawing: Drawing) -> dict:
        """Run each bit line from edge to edge on Metal4, dropping to Metal2 at its amplifier; return the edge pieces."""
        plan, amplifier = self.plan(), self.amplifier.height
        half2, half4, reach = self.rule("M2.a") // 2, self.rule("M4.a") // 2, self.pad_reach
        pieces = {}
        for column in COLUMNS:
            for name, x in self.bit_lines(column).items():
                # Take the line off the bottom edge and up onto Metal4
                bottom = drawing.box("Metal2", x - half2, 0, x + half2, plan["bottom_vias"] + reach)
                self.via_stack(drawing, x, plan["bottom_vias"])

                # Join the top edge, down into the even column's amplifier
                start = plan["upper"] + amplifier if column == 0 else plan["top_vias"] - reach
                top = drawing.box("Metal2", x - half2, start, x + half2, plan["height"])
                self.via_stack(drawing, x, plan["top_vias"])

                # Drop the odd column onto its amplifier's inputs between the amplifiers
                if column % 2:
                    drawing.box("Metal2", x - half2, plan["lower"] + amplifier, x + half2, plan["middle_vias"] + reach)
                    self.via_stack(drawing, x, plan["middle_vias"])

                # Pass both amplifiers on Metal4
                drawing.box("Metal4", x - half4, plan["bottom_vias"] - self.endcap, x + half4, plan["top_vias"] + self.endcap)
                pieces[name] = (bottom, top)
        return pieces

    def route_outputs(self, drawing: Drawing) -> dict:
        """Take each amplifier's DOUT onto Metal4 in the band under it and down to the bottom edge; return the lines."""
        plan = self.plan()
        half3, half4, via = self.rule("M3.a") // 2, self.rule("M4.a") // 2, self.rule("V3.a") // 2
        lines = {}
        for column in COLUMNS:
            riser, x = self.amplifier_dout(column), self.dout(column)
            edge = plan["lower"] if column % 2 else plan["upper"]
            y = edge - self.endcap

            # Extend the riser down to a Via3 beside it
            drawing.box("Metal3", min(riser - half3, x - half4), edge - 2 * self.endcap, max(riser + half3, x + half4), edge)
            drawing.box("Via3", x - via, y - via, x + via, y + via)

            # Run Metal4 down to the bottom edge
            drawing.box("Metal4", x - half4, 0, x + half4, edge)
            lines[f"DOUT[{column}]"] = kdb.Box(x - half4, 0, x + half4, self.band)
        return lines

    def add_ports(self, drawing: Drawing, amplifier: Drawing, lines: dict) -> None:
        """Label the bit lines at both edges, DOUT at the bottom edge, and each amplifier's shared lines and supplies."""
        for column in COLUMNS:
            for name in self.bit_lines(column):
                for piece in lines[name]:
                    drawing.port(name, "Metal2", piece, direction="INOUT", label=self.label)
        for column in COLUMNS:
            name = f"DOUT[{column}]"
            drawing.port(name, "Metal4", lines[name], direction="OUTPUT", label=self.label)

        # Label the shared lines and supplies once at each amplifier's height
        for column in COLUMNS:
            transform = self.amplifier_transform(column)
            for port in amplifier.ports:
                if port.name in ("D", "DB", "SE", "VDD", "VSS"):
                    drawing.port(port.name, port.layer, port.box.transformed(transform), direction=port.direction, use=port.use, label=self.label)
