"""Matched pair with dummies."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.primitives.mos_array import MosArray
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.primitives.matched_pair"

PATTERNS = ("ABBA", "ABAB")


@dataclass(frozen=True)
class MatchedPair:
    half: MosArray
    pattern: str = "ABBA"
    dummies: int = 1

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise RuleError(f"pattern {self.pattern!r}: a matched pair is interdigitated as {' or '.join(PATTERNS)}")
        if self.half.fingers % 4:
            raise RuleError(
                f"fingers = {self.half.fingers}: each half needs a multiple of 4 fingers, since the pattern "
                "places units of two fingers around one drain"
            )
        if not self.half.shared_diffusion:
            raise RuleError("shared_diffusion = False: the halves share their source diffusion, so the half must share diffusion")
        if self.dummies < 1:
            raise RuleError(f"dummies = {self.dummies}: each end needs at least one dummy finger")

    # Sizes in nanometres

    @property
    def tech(self):
        return self.half.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def row(self) -> MosArray:
        """The whole row of fingers, both halves and the dummies, on one diffusion."""
        half = self.half
        return MosArray(half.device, half.width, half.length, 2 * half.fingers + 2 * self.dummies, True, half.contact_rows, kit=half.kit)

    @property
    def name(self) -> str:
        half = self.half
        kind = "pmos" if half.is_pmos else "nmos"
        return f"pair_{kind}_w{half.width_nm}_l{half.length_nm}_f{half.fingers}_c{half.contact_rows}_{self.pattern.lower()}_d{self.dummies}"

    def gate_owners(self) -> list[str]:
        """The half of each gate from left to right: A, B, or D for a dummy."""
        units = self.pattern * (self.half.fingers // 2 // 2)
        return ["D"] * self.dummies + [letter for letter in units for _ in range(2)] + ["D"] * self.dummies

    def column_nets(self) -> list[str]:
        """The net of each diffusion column from left to right: S, DA or DB."""
        owners = self.gate_owners()
        nets = ["S"]
        for index, owner in enumerate(owners):
            inside = owner != "D" and index + 1 < len(owners) and owners[index + 1] == owner and (index - self.dummies) % 2 == 0
            nets.append(f"D{owner}" if inside else "S")
        return nets

    # Heights of the routing, from the channel's centre line

    @property
    def gate_reach(self) -> int:
        return self.half.width_nm // 2 + self.rule("Gat.c")

    @property
    def bar_height(self) -> int:
        """A poly bar that holds a contact with Cnt.d enclosure."""
        return self.rule("Cnt.a") + 2 * self.rule("Cnt.d")

    @property
    def bar_bottom(self) -> int:
        return self.gate_reach + self.rule("Gat.b")

    @property
    def line_offset(self) -> int:
        """Centre of each drain line from the source line."""
        return self.rule("M2.a") + self.rule("M2.b")

    @property
    def pad_half(self) -> int:
        """Half a square Metal1 pad over a poly contact that meets M1.d."""
        side = max(self.bar_height, self.rule("Cnt.a") + 2 * self.rule("M1.c1"))
        while side * side < self.rule("M1.d"):
            side += 2 * self.tech.grid
        return side // 2

    # Views

    def spice(self) -> str:
        half = self.half
        devices = [
            half.spice_device("XA", "DA", "GA", "S", "B"),
            half.spice_device("XB", "DB", "GB", "S", "B"),
        ]

        # Tie each dummy off on the source, as drawn
        dummy = MosArray(half.device, half.width, half.length, 1, True, half.contact_rows, kit=half.kit)
        devices += [dummy.spice_device(f"XDUMMY{index}", "S", "S", "S", "B") for index in range(2 * self.dummies)]
        return spice_subckt(self.name, ["DA", "GA", "DB", "GB", "S", "B"], devices, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        row = self.row
        drawing.place(row.draw(), kdb.Trans(0, 0))
        self.connect_poly(drawing, row)
        self.tie_dummies(drawing, row)
        self.route_drains_and_source(drawing, row)
        return drawing

    def gate_box(self, row: MosArray, index: int) -> kdb.Box:
        left = row.gate_left(index)
        return kdb.Box(left, -self.gate_reach, left + row.length_nm, self.gate_reach)

    def connect_poly(self, drawing: Drawing, row: MosArray) -> None:
        """Join the A gates in a bar above the channel and the B gates in one below."""
        owners = self.gate_owners()
        columns = row.contact_columns()
        nets = self.column_nets()
        for owner, sign in (("A", 1), ("B", -1)):
            gates = [self.gate_box(row, index) for index, name in enumerate(owners) if name == owner]
            near, far = sign * self.bar_bottom, sign * (self.bar_bottom + self.bar_height)

            # Run each gate out to its bar
            for gate in gates:
                drawing.box("GatPoly", gate.left, sign * (self.gate_reach - self.rule("Gat.a")), gate.right, near)
            drawing.box("GatPoly", gates[0].left, near, gates[-1].right, far)

            # Contact the bar over the source column nearest its middle
            middle = (gates[0].left + gates[-1].right) // 2
            sources = [x for x, net in zip(columns, nets) if net == "S" and gates[0].left < x < gates[-1].right]
            x = min(sources, key=lambda value: (abs(value - middle), value))
            y = (near + far) // 2
            self.poly_contact(drawing, x, y)
            pad = self.pad_half
            drawing.port(f"G{owner}", "Metal1", kdb.Box(x - pad, y - pad, x + pad, y + pad), label=False)

    def poly_contact(self, drawing: Drawing, x: int, y: int) -> None:
        half, pad = self.rule("Cnt.a") // 2, self.pad_half
        drawing.box("Cont", x - half, y - half, x + half, y + half)
        drawing.box("Metal1", x - pad, y - pad, x + pad, y + pad)

    def tie_dummies(self, drawing: Drawing, row: MosArray) -> None:
        """Run each dummy gate up to a contact and join the contacts of each end to its outer source columns."""
        owners = self.gate_owners()
        columns = row.contact_columns()
        near, far = self.bar_bottom, self.bar_bottom + self.bar_height
        y = (near + far) // 2
        strip = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        poly, pad = self.bar_height // 2, self.pad_half
        ends = (range(self.dummies), range(len(owners) - self.dummies, len(owners)))
        for gates, outer in zip(ends, (slice(0, self.dummies), slice(len(owners) - self.dummies + 1, len(owners) + 1))):
            for index in gates:
                gate = self.gate_box(row, index)
                centre = gate.center().x

                # Widen the gate's top into a contact landing
                drawing.box("GatPoly", gate.left, self.gate_reach - self.rule("Gat.a"), gate.right, far)
                drawing.box("GatPoly", min(gate.left, centre - poly), near, max(gate.right, centre + poly), far)
                self.poly_contact(drawing, centre, y)

            # Join the landings and the outer source columns in Metal1
            xs = columns[outer]
            for x in xs:
                drawing.box("Metal1", x - strip, 0, x + strip, y + pad)
            centres = [self.gate_box(row, index).center().x for index in gates]
            left = min(xs[0] - strip, centres[0] - pad)
            right = max(xs[-1] + strip, centres[-1] + pad)
            drawing.box("Metal1", left, y - pad, right, y + pad)

    def route_drains_and_source(self, drawing: Drawing, row: MosArray) -> None:
        """Each column up or down to its Metal2 line: the source on the centre line, the drains beside it."""
        via, enclosure, endcap = self.rule("V1.a") // 2, self.rule("V1.c1"), self.rule("M2.c1")
        strip = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        half_line = self.rule("M2.a") // 2
        lines = {"S": 0, "DA": self.line_offset, "DB": -self.line_offset}
        columns = row.contact_columns()
        nets = self.column_nets()
        for net, y in lines.items():
            xs = [x for x, name in zip(columns, nets) if name == net]
            for x in xs:
                reach = y + (via + enclosure) * (1 if y >= 0 else -1)
                drawing.box("Metal1", x - strip, 0, x + strip, reach if y else via + enclosure)
                if not y:
                    drawing.box("Metal1", x - strip, -via - enclosure, x + strip, via + enclosure)
                drawing.box("Via1", x - via, y - via, x + via, y + via)
            line = drawing.box("Metal2", xs[0] - via - endcap, y - half_line, xs[-1] + via + endcap, y + half_line)
            drawing.port(net, "Metal2", line, label=False)
