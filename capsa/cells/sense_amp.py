"""Latch sense amplifier."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.cells.flip_flop import FlipFlop
from capsa.primitives import GuardRing, MatchedPair, MosArray, TapStrap
from capsa.tech import RuleError, nm
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.sense_amp"

# Port order of the cell
PORTS = ["BL", "BLB", "D", "DB", "SE", "DOUT", "VDD", "VSS"]

# Nets of the latch's PMOS row, diffusion columns and gates from left to right
LATCH_COLUMNS = ("X", "VDD", "A", "VDD", "B", "VDD", "Y")
LATCH_GATES = ("SE", "B", "SE", "SE", "A", "SE")


@dataclass(frozen=True)
class Piece:
    """One diffusion of the DOUT latch: three gates over a PMOS and an NMOS row of four columns."""

    gates: tuple[str, str, str]
    pmos: tuple[str, str, str, str]
    nmos: tuple[str, str, str, str]


# The DOUT latch, left piece then right: S = NOT A and QB = NOR(S, DOUT), then
# DOUT = NOR(QB, R) and R = NOT B, so that A and B each drive one equal
# inverter whatever the latch holds
LOGIC = (
    Piece(("A", "S", "DOUT"), ("S", "VDD", "PBMID", "QB"), ("S", "VSS", "QB", "VSS")),
    Piece(("QB", "R", "B"), ("DOUT", "PMID", "VDD", "R"), ("VSS", "DOUT", "VSS", "R")),
)

# Level of each output in the DOUT latch's channel, 0 next to the NMOS row
LOGIC_LEVELS = {"S": 0, "DOUT": 0, "QB": 1, "R": 1}

# Columns that one amplifier spans, so that two stacked serve a mirrored column pair
COLUMNS = 2

# Space between the ends of stacked device rows and pairs
ROW_GAP = 300

# Clear space between the bit-line pair's top end and the ring
RING_CLEARANCE = 400

# Offset of the DB line below the D line, which share the reference pair's pad height
REFERENCE_LINE_STEP = 500


@dataclass(frozen=True)
class SenseAmp:
    """A clocked latch that weighs BL against BLB and the reference pair D against DB, with its DOUT latch."""

    frame: ColumnFrame
    input_width: float = 1.0
    reference_width: float = 0.15
    pair_length: float = 0.4
    pair_fingers: int = 4
    tail_width: float = 0.5
    tail_length: float = 0.3
    latch_nmos_width: float = 1.0
    latch_pmos_width: float = 0.5
    latch_length: float = 0.2
    logic_width: float = 0.5
    length: float = 0.13
    ring_width: float = 0.3
    label: bool = True
    name: str = "sense_amp"

    def __post_init__(self):
        if self.pair_fingers % 4:
            raise RuleError(f"pair_fingers = {self.pair_fingers}: each half of a matched pair needs a multiple of 4 fingers")
        rule = self.rule

        # Keep the latch's well NW.f inside the ring and the bar contact M1.b clear of it
        row = self.latch_row
        well_right = self.latch_left - row.contact_x(0) + row.total_length + rule("NW.c")
        contact_right = self.bar_contact + (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
        if max(well_right + rule("NW.f"), contact_right + rule("M1.b")) > self.width - self.ring_left:
            raise RuleError(f"latch_pmos_width = {self.latch_pmos_width} um, latch_length = {self.latch_length} um: the latch row does not fit inside the ring")

        # Keep the DOUT latch inside the cell's margins
        if self.logic_left < self.frame.margin:
            raise RuleError(f"logic_width = {self.logic_width} um, length = {self.length} um: the DOUT latch is wider than the cell less its margins")

    @property
    def tech(self):
        return self.frame.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def kit(self) -> str:
        return self.frame.core.kit

    # Devices

    @property
    def input_pair(self) -> MatchedPair:
        """The bit-line pair: half A on BL drains X, half B on BLB drains Y."""
        return MatchedPair(MosArray("sg13_lv_nmos", self.input_width, self.pair_length, self.pair_fingers, kit=self.kit), "ABBA", 1)

    @property
    def reference_pair(self) -> MatchedPair:
        """The narrower reference pair: half A on D drains X, half B on DB drains Y."""
        return MatchedPair(MosArray("sg13_lv_nmos", self.reference_width, self.pair_length, self.pair_fingers, kit=self.kit), "ABBA", 1)

    @property
    def weight(self) -> float:
        """Transconductance of the reference pair over the bit-line pair, as drawn."""
        return self.reference_width / self.input_width

    @property
    def tail(self) -> MosArray:
        return self.frame.device_row("sg13_lv_nmos", self.tail_width, self.tail_length, 2)

    def latch(self, device: str) -> MosArray:
        width = self.latch_nmos_width if device == "sg13_lv_nmos" else self.latch_pmos_width
        return MosArray(device, width, self.latch_length, 1, kit=self.kit)

    @property
    def latch_row(self) -> MosArray:
        """The latch and reset PMOS on one diffusion: X, VDD, A, VDD, B, VDD, Y."""
        return MosArray("sg13_lv_pmos", self.latch_pmos_width, self.latch_length, len(LATCH_GATES), kit=self.kit)

    def logic_row(self, device: str) -> MosArray:
        """One row of a DOUT latch piece: three fingers on one diffusion."""
        return MosArray(device, self.logic_width, self.length, 3, kit=self.kit)

    @property
    def ring(self) -> GuardRing:
        box = self.ring_inner
        return GuardRing("substrate", box.width() / 1000, box.height() / 1000, self.ring_width, kit=self.kit)

    @property
    def well_tie(self) -> TapStrap:
        """The latch's well tie, as long as the PMOS row."""
        return TapStrap("well", self.latch_row.total_length / 1000, kit=self.kit)

    @property
    def style(self) -> FlipFlop:
        """The column's flip-flop, whose contact, via and tie helpers the DOUT latch shares at the same sizes."""
        return FlipFlop(self.frame, self.logic_width, self.logic_width, self.length, label=False)

    # Plan across the cell, in nanometres

    @property
    def width(self) -> int:
        return COLUMNS * self.frame.width

    @property
    def ring_left(self) -> int:
        """Inner left edge of the ring, whose pSD keeps the frame's margin."""
        return self.frame.margin + self.rule("pSD.c1") + nm(self.ring_width)

    @property
    def via_reach(self) -> int:
        """A via's centre to the end of the metal that lands on it."""
        return self.rule("V1.a") // 2 + self.rule("V1.c1")

    @property
    def stack_half(self) -> int:
        """Half the Metal2 pad of a via stack."""
        return up(int(self.rule("M2.d") ** 0.5) + 1, 2 * self.tech.grid) // 2

    @property
    def gate_via(self) -> int:
        """A pair's centre line to the via on each gate pad, its Metal2 M2.b clear of the drain lines."""
        pair = self.input_pair
        return pair.line_offset + self.rule("M2.a") // 2 + self.rule("M2.b") + self.via_reach

    def pair_via(self, pair: MatchedPair) -> int:
        """The centre line to a pair's gate vias: on the gate pad, or beyond it where the drain lines are too near."""
        return max(self.gate_via, pair.bar_bottom + pair.bar_height // 2)

    @property
    def centre(self) -> int:
        """Centre line of both pairs, with the gate vias' Metal1 and the pairs' gate pads M1.b clear of the ring."""
        pairs = (self.input_pair, self.reference_pair)
        reach = max([self.pair_via(pair) + self.via_reach for pair in pairs] + [pair.bar_bottom + pair.bar_height for pair in pairs])
        return up(self.ring_left + self.rule("M1.b") + reach, 2 * self.tech.grid)

    @property
    def tail_contact(self) -> int:
        """The tail's gate contact left of the pairs, its Metal1 pad M1.b clear of the ring."""
        half = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        return up(self.ring_left + self.rule("M1.b") + half, 2 * self.tech.grid)

    @property
    def latch_left(self) -> int:
        """Centre of the latch row's first column, inside the well's clearances and clear of the SE riser."""
        row, rule = self.latch_row, self.rule
        activ = self.ring_left + rule("NW.f") + rule("NW.c") + row.contact_x(0)
        riser = self.tail_contact + rule("M3.a") // 2 + rule("M3.b") + self.via_reach
        return up(max(activ, riser), 2 * self.tech.grid)

    def latch_column(self, index: int) -> int:
        row = self.latch_row
        return self.latch_left + row.contact_columns()[index] - row.contact_x(0)

    def latch_gate(self, index: int) -> int:
        row = self.latch_row
        return self.latch_left - row.contact_x(0) + row.gate_left(index) + row.length_nm // 2

    @property
    def logic_pitch(self) -> int:
        """Left edge of one DOUT latch piece to the next, Act.b apart and with room for via stacks on the facing columns."""
        row = self.logic_row("sg13_lv_nmos")
        columns = row.contact_columns()
        stacks = columns[-1] - columns[0] + 2 * self.stack_half + self.rule("M2.b")
        return up(max(row.total_length + self.rule("Act.b"), stacks), 2 * self.tech.grid)

    @property
    def logic_left(self) -> int:
        """Left edge of the DOUT latch, centred across the cell."""
        span = self.logic_pitch + self.logic_row("sg13_lv_nmos").total_length
        return (self.width - span) // 2 // (2 * self.tech.grid) * (2 * self.tech.grid)

    def logic_column(self, piece: int, index: int) -> int:
        return self.logic_left + piece * self.logic_pitch + self.logic_row("sg13_lv_nmos").contact_columns()[index]

    def logic_gate(self, piece: int, index: int) -> int:
        row = self.logic_row("sg13_lv_nmos")
        return self.logic_left + piece * self.logic_pitch + row.gate_left(index) + row.length_nm // 2

    def input_contact(self, net: str) -> tuple[int, int, int]:
        """(piece, gate, contact x) of input A or B, contacted over the outer column beside its gate."""
        for piece, part in enumerate(LOGIC):
            if net in part.gates:
                gate = part.gates.index(net)
                column = 0 if gate == 0 else len(part.pmos) - 1
                return piece, gate, self.logic_column(piece, column)
        raise RuleError(f"{self.name}: no DOUT latch gate takes {net}")

    @property
    def vdd_line(self) -> int:
        """The Metal2 line that takes the latch's VDD down to the rail, M2.b left of the DOUT latch's stacks."""
        reach = self.stack_half + self.rule("M2.b") + self.rule("M2.a") // 2
        return min(self.logic_column(0, 0) - reach, self.latch_left - self.latch_row.contact_x(0))

    @property
    def bar_contact(self) -> int:
        """The SE poly bar's contact right of the latch row, Cnt.e clear of its Activ."""
        row = self.latch_row
        reach = self.rule("Cnt.a") // 2 + self.rule("Cnt.e") + row.contact_x(0)
        return up(self.latch_column(len(LATCH_COLUMNS) - 1) + reach + self.rule("Gat.d"), 2 * self.tech.grid)

    # Plan up the cell, in nanometres

    def latch_offset(self) -> int:
        """Row centre to the nearest level of the latch's channel, as the flip-flop spaces its own."""
        return self.style.offset_from(self.latch_row, self.latch("sg13_lv_nmos"))

    def plan(self) -> dict:
        """Heights of every row, level and edge from the bottom edge up."""
        style, rule, grid = self.style, self.rule, 2 * self.tech.grid
        pitch = style.level_pitch
        plan = {"rail": self.frame.rail("well") // 2}

        # Stack the DOUT latch on the VDD rail
        plan["logic_pmos"] = plan["rail"] + style.tie_distance("well")
        plan["logic_level1"] = plan["logic_pmos"] + style.level_offset
        plan["logic_level0"] = plan["logic_level1"] + pitch
        plan["logic_nmos"] = plan["logic_level0"] + style.level_offset
        inputs = max(style.level_offset, self.stack_half + rule("M2.b") + self.via_reach)
        plan["inputs"] = plan["logic_nmos"] + up(inputs, grid)

        # Close the ring above the A and B contacts
        plan["ring_bottom"] = plan["inputs"] + style.pad_height // 2 + rule("M1.b")
        plan["inner_bottom"] = plan["ring_bottom"] + nm(self.ring_width)

        # Stack the well tie, the SE bar and the latch inside the ring
        tie, row = self.well_tie, self.latch_row
        plan["tie"] = plan["inner_bottom"] + rule("NW.f") + rule("NW.e") + tie.pad // 2
        bar = max(tie.metal_half_height + rule("M1.b") + style.pad_height // 2, tie.pad // 2 + rule("Cnt.e") + rule("Cnt.a") // 2)
        plan["bar"] = up(plan["tie"] + bar, grid)
        bar_half = (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
        plan["latch_pmos"] = plan["bar"] + bar_half + rule("Gat.b") + row.endcap + row.half_height
        plan["level_b"] = plan["latch_pmos"] + self.latch_offset()
        plan["level_a"] = plan["level_b"] + pitch
        plan["latch_nmos"] = plan["level_a"] + self.latch_offset()

        # Turn X and Y towards the latch above its row, then the tail, whose T via clears them
        plan["x_turn"] = plan["latch_nmos"] + self.stack_half + rule("M2.b") + rule("M2.a") // 2
        plan["y_turn"] = plan["x_turn"] + pitch
        tail = self.tail
        latch = self.latch("sg13_lv_nmos")
        clear_turn = plan["y_turn"] + rule("M2.a") // 2 + rule("M2.b") + self.via_reach - tail.contact_x(1)
        clear_latch = plan["latch_nmos"] + latch.half_height + latch.endcap + rule("Gat.d")
        plan["tail"] = up(max(clear_turn, clear_latch), grid)

        # Stack the reference pair and the bit-line pair, then close the ring
        plan["reference"] = plan["tail"] + tail.total_length + ROW_GAP
        plan["input"] = plan["reference"] + self.reference_pair.row.total_length + ROW_GAP
        plan["inner_top"] = plan["input"] + self.input_pair.row.total_length + RING_CLEARANCE
        plan["height"] = plan["inner_top"] + nm(self.ring_width) + rule("pSD.c1") + self.frame.margin
        return plan

    @property
    def ring_inner(self) -> kdb.Box:
        plan = self.plan()
        return kdb.Box(self.ring_left, plan["inner_bottom"], self.width - self.ring_left, plan["inner_top"])

    @property
    def height(self) -> int:
        return self.plan()["height"]

    def pad_height_of(self, pair: MatchedPair, bottom: int) -> int:
        """Height of a turned pair's gate pads, whose row starts at bottom."""
        pads = pair.draw().ports
        return bottom + next(port.box.center().x for port in pads if port.name == "GA")

    # Views

    def parts(self) -> list:
        parts = {}
        candidates = [
            self.input_pair.row, self.input_pair, self.reference_pair.row, self.reference_pair, self.tail,
            self.latch_row, self.latch("sg13_lv_nmos"), self.logic_row("sg13_lv_pmos"), self.logic_row("sg13_lv_nmos"),
            self.well_tie, self.frame.tie("well", COLUMNS), self.ring,
        ]
        for part in candidates:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def spice(self) -> str:
        latch_n, latch_p = self.latch("sg13_lv_nmos"), self.latch("sg13_lv_pmos")
        lines = [
            self.tail.spice_device("XTAIL", "T", "SE", "VSS", "VSS"),
            f"XINPUT X BL Y BLB T VSS {self.input_pair.name}",
            f"XREFERENCE X D Y DB T VSS {self.reference_pair.name}",
            latch_n.spice_device("XLATCHNA", "A", "B", "X", "VSS"),
            latch_n.spice_device("XLATCHNB", "B", "A", "Y", "VSS"),
            latch_p.spice_device("XLATCHPA", "A", "B", "VDD", "VDD"),
            latch_p.spice_device("XLATCHPB", "B", "A", "VDD", "VDD"),
            latch_p.spice_device("XRESETA", "A", "SE", "VDD", "VDD"),
            latch_p.spice_device("XRESETB", "B", "SE", "VDD", "VDD"),
            latch_p.spice_device("XRESETX", "X", "SE", "VDD", "VDD"),
            latch_p.spice_device("XRESETY", "Y", "SE", "VDD", "VDD"),
            f"XRING VSS {self.ring.name}",
        ]

        # List the DOUT latch finger by finger, as drawn
        for piece, part in enumerate(LOGIC, start=1):
            for device, columns, prefix in (("sg13_lv_pmos", part.pmos, "P"), ("sg13_lv_nmos", part.nmos, "N")):
                row = self.logic_row(device)
                finger = MosArray(device, row.width, row.length, 1, kit=self.kit)
                bulk = "VDD" if prefix == "P" else "VSS"
                for index, gate in enumerate(part.gates):
                    # Take the supply, or else the stack's middle node, as the source
                    left, right = columns[index], columns[index + 1]
                    source = left if left == bulk or (right != bulk and left.endswith("MID")) else right
                    drain = right if source == left else left
                    lines.append(finger.spice_device(f"XDOUT{prefix}{piece}{index}", drain, gate, source, bulk))
        parts = self.input_pair.spice() + self.reference_pair.spice() + self.ring.spice()
        return parts + spice_subckt(self.name, PORTS, lines, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        plan = self.plan()
        rail = self.route_supply(drawing)
        self.place_logic(drawing, plan)
        self.connect_logic(drawing, plan)
        ring = self.place_ring(drawing, plan)
        self.place_latch(drawing, plan)
        se_line = self.connect_latch(drawing, plan)
        self.place_pairs(drawing, plan)
        self.connect_tail(drawing, plan)
        lines = self.connect_pairs(drawing, plan)
        lines |= self.route_bit_lines(drawing, plan)
        self.add_ports(drawing, plan, rail, ring, se_line, lines)
        return drawing

    # DOUT latch below the ring

    def route_supply(self, drawing: Drawing) -> kdb.Box:
        return self.frame.supply_rail(drawing, "well", 0, COLUMNS)

    def place_logic(self, drawing: Drawing, plan: dict) -> None:
        for piece in range(len(LOGIC)):
            left = self.logic_left + piece * self.logic_pitch
            for device, y in (("sg13_lv_pmos", plan["logic_pmos"]), ("sg13_lv_nmos", plan["logic_nmos"])):
                drawing.place(self.logic_row(device).draw(), kdb.Trans(left, y))

        # Widen the PMOS rows' well down to the rail's band
        row = self.logic_row("sg13_lv_pmos")
        drawing.box("NWell", 0, 0, self.width, plan["logic_pmos"] + row.half_height + self.rule("NW.c"))

    def connect_logic(self, drawing: Drawing, plan: dict) -> None:
        """Join the shared gates, the two levels of the latch's outputs, the inputs and the supplies."""
        style, rule = self.style, self.rule
        length = self.logic_row("sg13_lv_nmos").length_nm
        pmos, nmos = plan["logic_pmos"], plan["logic_nmos"]
        levels = (plan["logic_level0"], plan["logic_level1"])
        endcap = self.via_reach
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        strip = rule("Cnt.a") // 2 + rule("M1.c1")

        # Run each gate from row to row and contact the outputs' gates on their levels
        for piece, part in enumerate(LOGIC):
            for index, net in enumerate(part.gates):
                x = self.logic_gate(piece, index)
                drawing.box("GatPoly", x - length // 2, pmos, x + length // 2, nmos)
                if net in LOGIC_LEVELS:
                    style.gate_contact(drawing, x, levels[LOGIC_LEVELS[net]])

        # Stack vias on each output's columns, rise to its level and run along it
        for net, level in LOGIC_LEVELS.items():
            y = levels[level]
            xs = [self.logic_gate(piece, part.gates.index(net)) for piece, part in enumerate(LOGIC) if net in part.gates]
            for piece, part in enumerate(LOGIC):
                for columns, row in ((part.pmos, pmos), (part.nmos, nmos)):
                    if net not in columns:
                        continue
                    x = self.logic_column(piece, columns.index(net))
                    xs.append(x)
                    style.stack(drawing, x, row)
                    style.via(drawing, "Via2", x, y)
                    bottom = 0 if (net, row) == ("DOUT", pmos) else min(row, y) - endcap
                    drawing.box("Metal3", x - half3, bottom, x + half3, max(row, y) + endcap)
            drawing.box("Metal2", min(xs) - endcap, y - half2, max(xs) + endcap, y + half2)

        # Run A and B up past the NMOS row and over to a contact on the outer column
        for net in ("A", "B"):
            piece, gate, x = self.input_contact(net)
            middle = self.logic_gate(piece, gate)
            bar = (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
            drawing.box("GatPoly", middle - length // 2, nmos, middle + length // 2, plan["inputs"] + bar)
            drawing.box("GatPoly", min(x, middle - length // 2), plan["inputs"] - bar, max(x, middle + length // 2), plan["inputs"] + bar)
            style.gate_contact(drawing, x, plan["inputs"])

        # Run the VDD columns down to the rail and the VSS columns up to the ring
        for piece, part in enumerate(LOGIC):
            for index, net in enumerate(part.pmos):
                if net == "VDD":
                    x = self.logic_column(piece, index)
                    drawing.box("Metal1", x - strip, plan["rail"], x + strip, pmos)
            for index, net in enumerate(part.nmos):
                if net == "VSS":
                    x = self.logic_column(piece, index)
                    drawing.box("Metal1", x - strip, nmos, x + strip, plan["ring_bottom"] + nm(self.ring_width) // 2)

    # Ring

    def place_ring(self, drawing: Drawing, plan: dict) -> kdb.Box:
        """Place the ring around the amplifier; return its bottom side's Metal1."""
        ring = self.ring
        drawing.place(ring.draw(), kdb.Trans(self.ring_left, plan["inner_bottom"]))
        return ring.sides()[0].moved(self.ring_left, plan["inner_bottom"])

    # Latch inside the ring

    def place_latch(self, drawing: Drawing, plan: dict) -> None:
        row, tie = self.latch_row, self.well_tie
        left = self.latch_left - row.contact_x(0)
        drawing.place(row.draw(), kdb.Trans(left, plan["latch_pmos"]))
        drawing.place(tie.draw(), kdb.Trans(left, plan["tie"]))
        device = self.latch("sg13_lv_nmos")
        for net in ("B", "A"):
            gate = self.latch_gate(LATCH_GATES.index(net))
            drawing.place(device.draw(), kdb.Trans(gate - device.gate_left(0) - device.length_nm // 2, plan["latch_nmos"]))

        # Draw one well over the tie and the row
        well_left = left - self.rule("NW.c")
        bottom = plan["tie"] - tie.pad // 2 - self.rule("NW.e")
        top = plan["latch_pmos"] + row.half_height + self.rule("NW.c")
        drawing.box("NWell", well_left, bottom, left + row.total_length + self.rule("NW.c"), top)

    def connect_latch(self, drawing: Drawing, plan: dict) -> kdb.Box:
        """Wire the latch, its resets and the SE bar; return the SE line."""
        style, rule = self.style, self.rule
        row = self.latch_row
        length = row.length_nm
        pmos, nmos = plan["latch_pmos"], plan["latch_nmos"]
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        endcap = self.via_reach

        # Share the cross-coupled gates with the NMOS and contact each on its level
        for net, level in (("B", plan["level_b"]), ("A", plan["level_a"])):
            x = self.latch_gate(LATCH_GATES.index(net))
            drawing.box("GatPoly", x - length // 2, pmos, x + length // 2, nmos)
            style.gate_contact(drawing, x, level)

        # Run the SE gates down into a bar, contacted right of the row
        bar = plan["bar"]
        bar_half = (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
        gates = [self.latch_gate(index) for index, net in enumerate(LATCH_GATES) if net == "SE"]
        for x in gates:
            drawing.box("GatPoly", x - length // 2, bar, x + length // 2, pmos)
        drawing.box("GatPoly", gates[0] - length // 2, bar - bar_half, self.bar_contact + bar_half, bar + bar_half)
        style.gate_contact(drawing, self.bar_contact, bar)
        style.stack(drawing, self.bar_contact, bar)
        se_line = drawing.box("Metal3", 0, bar - half3, self.width, bar + half3)

        # Run the VDD columns down to the tie
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        for index, net in enumerate(LATCH_COLUMNS):
            if net == "VDD":
                x = self.latch_column(index)
                drawing.box("Metal1", x - strip, plan["tie"], x + strip, pmos)

        # Join A and B from the PMOS row to the NMOS drains, and each to its gate level
        gates_of = {"A": self.latch_gate(LATCH_GATES.index("A")), "B": self.latch_gate(LATCH_GATES.index("B"))}
        levels = {"A": plan["level_a"], "B": plan["level_b"]}
        for net in ("A", "B"):
            x = self.latch_column(LATCH_COLUMNS.index(net))
            for y in (pmos, nmos):
                style.stack(drawing, x, y)
            drawing.box("Metal3", x - half3, pmos - endcap, x + half3, nmos + endcap)
            style.via(drawing, "Via2", x, levels[net])
            gate = gates_of[net]
            drawing.box("Metal2", min(x, gate) - endcap, levels[net] - half2, max(x, gate) + endcap, levels[net] + half2)

        # Join X and Y from the NMOS sources to the outer PMOS columns
        for net, outer, inner in (("X", 0, 1), ("Y", 6, 5)):
            source = self.latch_column(inner)
            column = self.latch_column(outer)
            style.via(drawing, "Via1", source, nmos)
            style.via(drawing, "Via2", source, nmos)
            style.stack(drawing, column, pmos)
            drawing.box("Metal3", source - half3, pmos - half3, source + half3, nmos + endcap)
            drawing.box("Metal3", min(source, column) - endcap, pmos - half3, max(source, column) + endcap, pmos + half3)

        # Take VDD from the tie's left end down to the rail, left of the DOUT latch
        tie_left = self.latch_left - row.contact_x(0)
        tie_via = tie_left + self.well_tie.pad // 2
        vdd = self.vdd_line
        style.via(drawing, "Via1", tie_via, plan["tie"])
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        drawing.box("Metal1", tie_via - strip, plan["tie"] - endcap, tie_via + strip, plan["tie"] + endcap)
        drawing.box("Metal2", vdd - half2, plan["tie"] - half2, tie_via + endcap, plan["tie"] + half2)
        style.via(drawing, "Via1", vdd, plan["rail"])
        drawing.box("Metal2", vdd - half2, plan["rail"] - endcap, vdd + half2, plan["tie"] + half2)

        # Take A and B down over the ring to their contacts on the DOUT latch
        turn = plan["ring_bottom"] + nm(self.ring_width) // 2
        for net in ("A", "B"):
            x = self.latch_column(LATCH_COLUMNS.index(net))
            contact = self.input_contact(net)[2]
            drawing.box("Metal2", x - half2, turn - half2, x + half2, pmos)
            drawing.box("Metal2", min(x, contact) - half2, turn - half2, max(x, contact) + half2, turn + half2)
            drawing.box("Metal2", contact - half2, plan["inputs"] - endcap, contact + half2, turn + half2)
        return se_line

    # Tail and pairs

    def narrow_stack(self, drawing: Drawing, x: int, y: int) -> None:
        """Via1 and Via2 in a Metal2 pad of line width, made tall enough for M2.d."""
        half2 = self.rule("M2.a") // 2
        reach = up(-(-self.rule("M2.d") // self.rule("M2.a")), 2 * self.tech.grid) // 2
        drawing.box("Metal2", x - half2, y - reach, x + half2, y + reach)
        self.style.via(drawing, "Via1", x, y)
        self.style.via(drawing, "Via2", x, y)

    def pair_transform(self, bottom: int) -> kdb.Trans:
        """Turn a pair or the tail upright on the centre line, its row starting at bottom."""
        return kdb.Trans(1, False, self.centre, bottom)

    def place_pairs(self, drawing: Drawing, plan: dict) -> None:
        drawing.place(self.tail.draw(), self.pair_transform(plan["tail"]))
        drawing.place(self.reference_pair.draw(), self.pair_transform(plan["reference"]))
        drawing.place(self.input_pair.draw(), self.pair_transform(plan["input"]))

    def connect_tail(self, drawing: Drawing, plan: dict) -> None:
        """Tie the tail's sources to the ring, its drain to T and its gates to SE."""
        style, rule = self.style, self.rule
        tail = self.tail
        bottom = plan["tail"]
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        columns = tail.contact_columns()

        # Run the source pads left into the ring
        for x in (columns[0], columns[2]):
            drawing.box("Metal1", self.ring_left - 1, bottom + x - strip, self.centre, bottom + x + strip)

        # Drop T from the pairs' source line onto the drain
        t = bottom + columns[1]
        style.via(drawing, "Via1", self.centre, t)

        # Join both gates in a bar left of the tail and contact it on the SE riser
        reach = tail.width_nm // 2 + tail.endcap
        bar_half = (rule("Cnt.a") + 2 * rule("Cnt.d")) // 2
        gates = [bottom + tail.gate_left(index) for index in range(tail.fingers)]
        x = self.tail_contact
        for gate in gates:
            drawing.box("GatPoly", x, gate, self.centre - reach + 1, gate + tail.length_nm)
        drawing.box("GatPoly", x - bar_half, gates[0], x + bar_half, gates[-1] + tail.length_nm)
        style.gate_contact(drawing, x, t)
        self.narrow_stack(drawing, x, t)
        half3 = rule("M3.a") // 2
        drawing.box("Metal3", x - half3, plan["bar"], x + half3, t + self.via_reach)

    def connect_pairs(self, drawing: Drawing, plan: dict) -> dict:
        """Join the pairs' lines to the tail and the latch, and bring out the reference gates; return D and DB."""
        style, rule = self.style, self.rule
        centre, offset = self.centre, self.input_pair.line_offset
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        endcap = self.via_reach
        top = plan["input"] + self.input_pair.row.total_length - endcap

        # Run T, X and Y down the pairs' lines
        t = plan["tail"] + self.tail.contact_columns()[1]
        drawing.box("Metal2", centre - half2, t - endcap, centre + half2, top)
        for net, x, turn, column in (("X", centre - offset, plan["x_turn"], 1), ("Y", centre + offset, plan["y_turn"], 5)):
            source = self.latch_column(column)
            drawing.box("Metal2", x - half2, turn - half2, x + half2, top)
            drawing.box("Metal2", min(x, source) - half2, turn - half2, max(x, source) + half2, turn + half2)
            drawing.box("Metal2", source - half2, plan["latch_nmos"] - self.via_reach, source + half2, turn + half2)

        # Bring each gate pad out to a via beside the pair
        for pair, bottom in ((self.reference_pair, plan["reference"]), (self.input_pair, plan["input"])):
            y = self.pad_height_of(pair, bottom)
            for side in (-1, 1):
                x = centre + side * self.pair_via(pair)
                inner = centre + side * pair.bar_bottom
                drawing.box("Metal1", x + side * endcap, y - pair.pad_half, inner, y + pair.pad_half)
                style.via(drawing, "Via1", x, y)

        # Lift D and DB onto their lines across the cell
        y = self.pad_height_of(self.reference_pair, plan["reference"])
        low = y - REFERENCE_LINE_STEP
        d, db = centre - self.pair_via(self.reference_pair), centre + self.pair_via(self.reference_pair)
        self.narrow_stack(drawing, d, y)
        drawing.box("Metal2", db - half2, low - endcap, db + half2, y + endcap)
        style.via(drawing, "Via2", db, low)
        lines = {
            "D": drawing.box("Metal3", 0, y - half3, self.width, y + half3),
            "DB": drawing.box("Metal3", 0, low - half3, self.width, low + half3),
        }
        return lines

    def route_bit_lines(self, drawing: Drawing, plan: dict) -> dict:
        """Bring BL and BLB down from the top edge to the bit-line pair's gate vias; return the lines."""
        rule = self.rule
        half2 = rule("M2.a") // 2
        endcap = self.via_reach
        y = self.pad_height_of(self.input_pair, plan["input"])
        height = plan["height"]
        lines = {}

        # Land BL straight on its via
        bl = self.frame.bitline
        via = self.centre - self.pair_via(self.input_pair)
        lines["BL"] = drawing.box("Metal2", bl - half2, y - endcap, bl + half2, height)
        drawing.box("Metal2", min(bl - half2, via - endcap), y - endcap, max(bl + half2, via + endcap), y + endcap)

        # Step BLB out to its via above the pair's Y line
        blb = self.frame.bitline_bar
        via = self.centre + self.pair_via(self.input_pair)
        turn = plan["input"] + self.input_pair.row.total_length + RING_CLEARANCE // 2
        lines["BLB"] = drawing.box("Metal2", blb - half2, turn - half2, blb + half2, height)
        drawing.box("Metal2", min(blb, via) - half2, turn - half2, max(blb, via) + half2, turn + half2)
        drawing.box("Metal2", via - half2, y - endcap, via + half2, turn + half2)
        drawing.box("Metal2", via - endcap, y - endcap, via + endcap, y + endcap)
        return lines

    def add_ports(self, drawing: Drawing, plan: dict, rail: kdb.Box, ring: kdb.Box, se_line: kdb.Box, lines: dict) -> None:
        for name in ("BL", "BLB"):
            drawing.port(name, "Metal2", lines[name], direction="INPUT", label=self.label)
        for name in ("D", "DB"):
            drawing.port(name, "Metal3", lines[name], direction="INPUT", label=self.label)
        drawing.port("SE", "Metal3", se_line, direction="INPUT", label=self.label)
        piece = next(index for index, part in enumerate(LOGIC) if "DOUT" in part.pmos)
        x, half3 = self.logic_column(piece, LOGIC[piece].pmos.index("DOUT")), self.rule("M3.a") // 2
        drawing.port("DOUT", "Metal3", kdb.Box(x - half3, 0, x + half3, plan["logic_pmos"]), direction="OUTPUT", label=self.label)
        drawing.port("VDD", "Metal1", rail, use="POWER", label=self.label)
        drawing.port("VSS", "Metal1", ring, use="GROUND", label=self.label)
