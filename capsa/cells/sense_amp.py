"""Two-stage latch sense amplifier."""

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


@dataclass(frozen=True)
class Device:
    """One diffusion of the second stage: its row, the nets of its columns and gates from left to right."""

    row: str
    columns: tuple[str, ...]
    gates: tuple[str, ...]


# The second stage's diffusions. The latch is mirrored about its middle T2
# column, so that P and Q each drain one inner column and carry the same
# wiring, and the latch NMOS share its two middle gates.
LATCH_PMOS = Device("pmos_a", ("T2", "P", "T2", "Q", "T2"), ("Q", "Q", "P", "P"))
RESETS = Device("pmos_a", ("X", "VDD", "Y"), ("SE", "SE"))
LATCH_NMOS = Device("nmos_a", ("P", "VSS", "Q"), ("Q", "P"))
RELEASE_P = Device("release", ("VSS", "P"), ("X",))
RELEASE_Q = Device("release", ("Q", "VSS"), ("Y",))
SWITCH = Device("pmos_b", ("VDD", "T2", "VDD"), ("SEB", "SEB"))
ENABLE_PMOS = Device("pmos_b", ("VDD", "SEB"), ("SE",))
ENABLE_NMOS = Device("nmos_b", ("VSS", "SEB"), ("SE",))
OUTPUT_PMOS = Device("pmos_b", ("A", "VDD", "B"), ("P", "Q"))
OUTPUT_NMOS = Device("nmos_b", ("A", "VSS", "B"), ("P", "Q"))

# Levels of each channel, from the lower row up
LEVELS_B = ("SE", "Q", "P", "SEB")
LEVELS_A = (("P", "SE"), ("Q",))
LEVELS_C = ("X", "Y")

# Every diffusion of the second stage
DEVICES = (LATCH_PMOS, RESETS, LATCH_NMOS, RELEASE_Q, RELEASE_P, SWITCH, ENABLE_PMOS, ENABLE_NMOS, OUTPUT_PMOS, OUTPUT_NMOS)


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

# Clear space between the ring and the nearest Activ inside it, the bit-line
# pair's top end or the inverters' NMOS row
RING_CLEARANCE = 400

# Offset of the DB line below the D line, which share the reference pair's pad height
REFERENCE_LINE_STEP = 500



@dataclass(frozen=True)
class SenseAmp:
    """Input pairs that integrate BL against BLB and D against DB, a latch that resolves their difference, and the DOUT latch."""

    frame: ColumnFrame
    input_width: float = 1.0
    reference_width: float = 0.15
    pair_length: float = 0.4
    pair_fingers: int = 4
    tail_width: float = 0.25
    tail_length: float = 0.3
    release_width: float = 2.0
    release_length: float = 0.4
    latch_nmos_width: float = 1.0
    latch_pmos_width: float = 1.5
    latch_length: float = 0.2
    switch_width: float = 3.0
    logic_width: float = 0.5
    length: float = 0.13
    ring_width: float = 0.3
    label: bool = True
    name: str = "sense_amp"

    def __post_init__(self):
        if self.pair_fingers % 4:
            raise RuleError(f"pair_fingers = {self.pair_fingers}: each half of a matched pair needs a multiple of 4 fingers")
        rule = self.rule

        # Keep the well NW.f inside the ring on both sides
        well = self.well_box
        if well.left < self.ring_left + rule("NW.f") or well.right > self.width - self.ring_left - rule("NW.f"):
            raise RuleError(f"latch_pmos_width = {self.latch_pmos_width} um, latch_length = {self.latch_length} um: the latch rows do not fit inside the ring")

        # Keep the release devices Act.b inside the ring and apart
        p_device, q_device = self.device_left(RELEASE_P), self.device_left(RELEASE_Q)
        if p_device < self.ring_left + rule("Act.b") or p_device + self.release_row.total_length + rule("Act.b") > q_device:
            raise RuleError(f"release_width = {self.release_width} um, release_length = {self.release_length} um: the release devices do not fit beside each other")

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

    @property
    def latch_pmos(self) -> MosArray:
        return self.frame.device_row("sg13_lv_pmos", self.latch_pmos_width, self.latch_length, len(LATCH_PMOS.gates))

    @property
    def latch_nmos(self) -> MosArray:
        return self.frame.device_row("sg13_lv_nmos", self.latch_nmos_width, self.latch_length, len(LATCH_NMOS.gates))

    @property
    def release_row(self) -> MosArray:
        return self.frame.device_row("sg13_lv_nmos", self.release_width, self.release_length, 1)

    @property
    def switch(self) -> MosArray:
        """The latch's PMOS tail, off while SE is low."""
        return self.frame.device_row("sg13_lv_pmos", self.switch_width, self.length, len(SWITCH.gates))

    def small(self, device: str, fingers: int) -> MosArray:
        """A logic-sized row: the resets, the SE inverter and the output inverters."""
        return MosArray(device, self.logic_width, self.length, fingers, kit=self.kit)

    def array(self, device: Device) -> MosArray:
        """The MosArray that draws one diffusion of the second stage."""
        arrays = {LATCH_PMOS: self.latch_pmos, LATCH_NMOS: self.latch_nmos, RELEASE_Q: self.release_row, RELEASE_P: self.release_row, SWITCH: self.switch}
        if device in arrays:
            return arrays[device]
        kind = "sg13_lv_pmos" if device.row.startswith("pmos") else "sg13_lv_nmos"
        return self.small(kind, len(device.gates))

    def logic_row(self, device: str) -> MosArray:
        """One row of a DOUT latch piece: three fingers on one diffusion."""
        return MosArray(device, self.logic_width, self.length, 3, kit=self.kit)

    @property
    def ring(self) -> GuardRing:
        box = self.ring_inner
        return GuardRing("substrate", box.width() / 1000, box.height() / 1000, self.ring_width, kit=self.kit)

    @property
    def well_tie(self) -> TapStrap:
        """The second stage's well tie, across the PMOS rows."""
        well = self.well_box
        return TapStrap("well", (well.width() - 2 * self.rule("NW.c")) / 1000, kit=self.kit)

    @property
    def style(self) -> FlipFlop:
        """The column's flip-flop, whose contact, via and tie helpers the amplifier shares at the same sizes."""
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
    def riser_pitch(self) -> int:
        return self.rule("M3.a") + self.rule("M3.b")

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
        """The tail's gate contact left of the pairs, its Metal1 pad M1.b clear of the ring, and the left SE riser."""
        half = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        return up(self.ring_left + self.rule("M1.b") + half, 2 * self.tech.grid)

    @property
    def latch_left(self) -> int:
        """Left Activ edge of the latch PMOS, inside the well's clearances."""
        return up(self.ring_left + self.rule("NW.f") + self.rule("NW.c"), 2 * self.tech.grid)

    def device_left(self, device: Device) -> int:
        """Left Activ edge of a diffusion of the second stage.

        The resets follow the latch PMOS, and the latch NMOS and the release
        devices put their P and Q columns under the latch's, so that one
        riser joins each. The switch's T2 column sits under P. The SE
        inverter follows the switch, its SEB riser M3.b clear of the Q riser,
        and the output inverters follow it.
        """
        latch, rule = self.latch_pmos, self.rule
        left = self.latch_left
        p, q = left + latch.contact_columns()[1], left + latch.contact_columns()[3]
        if device is LATCH_PMOS:
            return left
        if device is RESETS:
            return left + latch.total_length + rule("Act.b")
        if device is LATCH_NMOS:
            return p - self.latch_nmos.contact_x(0)
        if device is RELEASE_P:
            return p - self.release_row.contact_x(1)
        if device is RELEASE_Q:
            return q - self.release_row.contact_x(0)
        switch = p - self.switch.contact_x(1)
        if device is SWITCH:
            return switch
        enable_array = self.array(ENABLE_PMOS)
        enable = max(switch + self.switch.total_length + rule("Act.b"), q + self.riser_pitch - enable_array.contact_x(1))
        enable = up(enable, 2 * self.tech.grid)
        if device in (ENABLE_PMOS, ENABLE_NMOS):
            return enable

        # Keep the SEB and A stacks M2.b apart
        stacks = 2 * self.stack_half + rule("M2.b") - 2 * enable_array.contact_x(0)
        return enable + enable_array.total_length + up(max(rule("Act.b"), stacks), 2 * self.tech.grid)

    def column_x(self, device: Device, index: int) -> int:
        return self.device_left(device) + self.array(device).contact_columns()[index]

    def gate_x(self, device: Device, index: int) -> int:
        array = self.array(device)
        return self.device_left(device) + array.gate_left(index) + array.length_nm // 2

    def net_x(self, device: Device, net: str) -> int:
        return self.column_x(device, device.columns.index(net))

    @property
    def se_riser(self) -> int:
        """The right SE riser, one Metal3 pitch right of the Y riser."""
        return self.net_x(RESETS, "Y") + self.riser_pitch

    @property
    def well_box(self) -> kdb.Box:
        """The second stage's NWell across both PMOS rows, NW.c round their Activ, before the heights are known."""
        devices = (LATCH_PMOS, RESETS, SWITCH, ENABLE_PMOS, OUTPUT_PMOS)
        left = min(self.device_left(device) for device in devices)
        right = max(self.device_left(device) + self.array(device).total_length for device in devices)
        return kdb.Box(left - self.rule("NW.c"), 0, right + self.rule("NW.c"), 0)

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
        """The Metal2 line that takes the well tie's VDD down to the rail, M2.b left of the DOUT latch's stacks and the levels."""
        clear = self.rule("M2.b") + self.rule("M2.a") // 2
        logic = self.logic_column(0, 0) - self.stack_half - clear
        levels = self.net_x(LATCH_PMOS, "P") - self.via_reach - clear
        return min(logic, levels) // (2 * self.tech.grid) * (2 * self.tech.grid)

    # Plan up the cell, in nanometres

    def edge_offset(self, *devices: Device) -> int:
        """A row's channel-side Activ edge to the nearest level, clear of its gates' Activ, pads and stacks."""
        style, rule = self.style, self.rule
        offsets = [rule("Cnt.e") + rule("Cnt.a") // 2]
        for device in devices:
            array = self.array(device)
            half = array.half_height
            offsets.append(array.pad_reach + rule("M1.b") + style.pad_height // 2 - half)
            offsets.append(self.stack_half + rule("M2.b") + rule("M2.a") // 2 - half)
        return up(max(offsets), 2 * self.tech.grid)

    def tie_offset(self, tallest: MosArray) -> int:
        """A PMOS row's Activ edge to the well tie's centre, clear of its implant and gates."""
        rule, tie = self.rule, self.well_tie
        implant = max(rule("pSD.c"), rule("pSD.i"))
        return up(max(
            rule("Act.b") + tie.pad // 2,
            implant + rule("pSD.d") + tie.pad // 2,
            tallest.endcap + rule("Gat.d") + tie.pad // 2,
        ), 2 * self.tech.grid)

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

        # Close the ring above the A and B contacts, with the SE line over its bottom side
        plan["ring_bottom"] = plan["inputs"] + style.pad_height // 2 + rule("M1.b")
        plan["se_line"] = plan["ring_bottom"] + nm(self.ring_width) // 2
        plan["inner_bottom"] = plan["ring_bottom"] + nm(self.ring_width)

        # Stack the inverters' NMOS, their channel and the PMOS row with the switch
        small = self.small("sg13_lv_nmos", 1)
        plan["nmos_b"] = plan["inner_bottom"] + up(RING_CLEARANCE + small.half_height, grid)
        edge = plan["nmos_b"] + small.half_height
        first = edge + self.edge_offset(ENABLE_NMOS, OUTPUT_NMOS)
        for index, net in enumerate(LEVELS_B):
            plan[f"b_{net}"] = first + index * pitch
        plan["pmos_b_edge"] = plan[f"b_{LEVELS_B[-1]}"] + self.edge_offset(SWITCH, ENABLE_PMOS, OUTPUT_PMOS)

        # Put the well tie between the two PMOS rows, with the T2 bar above it
        tallest = self.switch.width_nm
        plan["tie"] = plan["pmos_b_edge"] + tallest + self.tie_offset(self.switch)
        plan["t2_bar"] = plan["tie"] + self.well_tie.metal_half_height + rule("M1.b") + self.via_reach
        plan["pmos_a_edge"] = plan["tie"] + self.tie_offset(self.latch_pmos) + self.latch_pmos.width_nm

        # Stack the latch's channel, the latch NMOS, the VSS strap and the release devices
        first = plan["pmos_a_edge"] + self.edge_offset(LATCH_PMOS, RESETS)
        for index, nets in enumerate(LEVELS_A):
            plan[f"a_{index}"] = first + index * pitch
        plan["nmos_a_edge"] = plan[f"a_{len(LEVELS_A) - 1}"] + self.edge_offset(LATCH_NMOS)
        latch, release = self.latch_nmos, self.release_row
        pads = plan["nmos_a_edge"] + latch.half_height + latch.pad_reach
        plan["vss_strap"] = pads + rule("M1.b") + rule("M1.a")
        bottom = max(
            plan["nmos_a_edge"] + latch.width_nm + 2 * latch.endcap + rule("Gat.b"),
            plan["vss_strap"] + rule("M1.a") + rule("M1.b") + release.pad_reach - release.half_height,
        )
        plan["release_edge"] = up(bottom, grid) + release.width_nm
        first = plan["release_edge"] + self.edge_offset(RELEASE_P, RELEASE_Q)
        for index, net in enumerate(LEVELS_C):
            plan[f"c_{net}"] = first + index * pitch

        # Put the tail above the release levels, its T via clear of them
        clear = pitch + rule("M2.a") // 2 + rule("M2.b") + self.via_reach - self.tail.contact_x(1)
        plan["tail"] = up(plan[f"c_{LEVELS_C[-1]}"] + max(clear, style.pad_height // 2 + rule("Gat.d") + rule("Cnt.e")), grid)

        # Stack the reference pair and the bit-line pair, then close the ring
        plan["reference"] = plan["tail"] + self.tail.total_length + ROW_GAP
        plan["input"] = plan["reference"] + self.reference_pair.row.total_length + ROW_GAP
        plan["inner_top"] = plan["input"] + self.input_pair.row.total_length + RING_CLEARANCE
        plan["height"] = plan["inner_top"] + nm(self.ring_width) + rule("pSD.c1") + self.frame.margin
        return plan

    def centre_y(self, device: Device, plan: dict) -> int:
        """Centre of a diffusion, its channel-side Activ edge on its row's edge."""
        half = self.array(device).half_height
        if device.row == "nmos_b":
            return plan["nmos_b"]
        if device.row == "pmos_b":
            return plan["pmos_b_edge"] + half
        if device.row == "pmos_a":
            return plan["pmos_a_edge"] - half
        if device.row == "nmos_a":
            return plan["nmos_a_edge"] + half
        return plan["release_edge"] - half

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
            *(self.array(device) for device in DEVICES), self.logic_row("sg13_lv_pmos"), self.logic_row("sg13_lv_nmos"),
            self.well_tie, self.frame.tie("well", COLUMNS), self.ring,
        ]
        for part in candidates:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def spice(self) -> str:
        pmos, nmos = self.small("sg13_lv_pmos", 1), self.small("sg13_lv_nmos", 1)
        latch_p = MosArray("sg13_lv_pmos", self.latch_pmos_width, self.latch_length, 2, kit=self.kit)
        switch = MosArray("sg13_lv_pmos", self.switch_width, self.length, 2, kit=self.kit)
        release = MosArray("sg13_lv_nmos", self.release_width, self.release_length, 1, kit=self.kit)
        latch_n = MosArray("sg13_lv_nmos", self.latch_nmos_width, self.latch_length, 1, kit=self.kit)
        lines = [
            self.tail.spice_device("XTAIL", "T", "SE", "VSS", "VSS"),
            f"XINPUT X BL Y BLB T VSS {self.input_pair.name}",
            f"XREFERENCE X D Y DB T VSS {self.reference_pair.name}",
            pmos.spice_device("XRESETX", "X", "SE", "VDD", "VDD"),
            pmos.spice_device("XRESETY", "Y", "SE", "VDD", "VDD"),
            pmos.spice_device("XENABLEP", "SEB", "SE", "VDD", "VDD"),
            nmos.spice_device("XENABLEN", "SEB", "SE", "VSS", "VSS"),
            switch.spice_device("XSWITCH", "T2", "SEB", "VDD", "VDD"),
            release.spice_device("XRELEASEP", "P", "X", "VSS", "VSS"),
            release.spice_device("XRELEASEQ", "Q", "Y", "VSS", "VSS"),
            latch_p.spice_device("XLATCHPP", "P", "Q", "T2", "VDD"),
            latch_p.spice_device("XLATCHPQ", "Q", "P", "T2", "VDD"),
            latch_n.spice_device("XLATCHNP", "P", "Q", "VSS", "VSS"),
            latch_n.spice_device("XLATCHNQ", "Q", "P", "VSS", "VSS"),
            pmos.spice_device("XOUTPA", "A", "P", "VDD", "VDD"),
            nmos.spice_device("XOUTNA", "A", "P", "VSS", "VSS"),
            pmos.spice_device("XOUTPB", "B", "Q", "VDD", "VDD"),
            nmos.spice_device("XOUTNB", "B", "Q", "VSS", "VSS"),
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
        self.place_stage(drawing, plan)
        self.connect_gates(drawing, plan)
        self.connect_columns(drawing, plan)
        self.route_levels(drawing, plan)
        se_line = self.route_enable(drawing, plan)
        self.route_supplies(drawing, plan)
        self.route_outputs(drawing, plan)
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

    # Second stage inside the ring

    def place_stage(self, drawing: Drawing, plan: dict) -> None:
        """Place every diffusion of the second stage, the well tie and one well over both PMOS rows."""
        for device in DEVICES:
            drawing.place(self.array(device).draw(), kdb.Trans(self.device_left(device), self.centre_y(device, plan)))
        well = self.well_box
        drawing.place(self.well_tie.draw(), kdb.Trans(well.left + self.rule("NW.c"), plan["tie"]))
        bottom = plan["pmos_b_edge"] - self.rule("NW.c")
        drawing.box("NWell", well.left, bottom, well.right, plan["pmos_a_edge"] + self.rule("NW.c"))

    def gate_bar(self, drawing: Drawing, device: Device, first: int, last: int, y: int) -> int:
        """Join two gates of a diffusion with a poly bar at y and contact it midway; return the contact's x."""
        array = self.array(device)
        half = (self.rule("Cnt.a") + 2 * self.rule("Cnt.d")) // 2
        left, right = self.gate_x(device, first), self.gate_x(device, last)
        drawing.box("GatPoly", left - array.length_nm // 2, y - half, right + array.length_nm // 2, y + half)
        middle = up((left + right) // 2 - self.tech.grid, 2 * self.tech.grid)
        self.style.gate_contact(drawing, middle, y)
        return middle

    def gate_run(self, drawing: Drawing, device: Device, index: int, low: int, high: int) -> None:
        """Run one gate's poly between two heights."""
        x, length = self.gate_x(device, index), self.array(device).length_nm
        drawing.box("GatPoly", x - length // 2, min(low, high), x + length // 2, max(low, high))

    def contacts(self, plan: dict) -> dict:
        """Every gate contact of the second stage as (net, level height) to its x."""
        return {
            ("SE", plan["b_SE"]): [self.gate_x(ENABLE_NMOS, 0)],
            ("P", plan["b_P"]): [self.gate_x(OUTPUT_NMOS, 0)],
            ("Q", plan["b_Q"]): [self.gate_x(OUTPUT_NMOS, 1)],
            ("SEB", plan["b_SEB"]): [self.net_x(SWITCH, "T2")],
            ("P", plan["a_0"]): [self.net_x(LATCH_PMOS, "Q")],
            ("SE", plan["a_0"]): [self.net_x(RESETS, "VDD")],
            ("Q", plan["a_1"]): [self.net_x(LATCH_PMOS, "P")],
            ("X", plan["c_X"]): [self.gate_x(RELEASE_P, 0)],
            ("Y", plan["c_Y"]): [self.gate_x(RELEASE_Q, 0)],
        }

    def connect_gates(self, drawing: Drawing, plan: dict) -> None:
        """Run the gates to their levels, share them across rows where the nets agree, and contact them."""
        style = self.style
        small_p = self.centre_y(ENABLE_PMOS, plan)
        latch_p, latch_n = self.centre_y(LATCH_PMOS, plan), self.centre_y(LATCH_NMOS, plan)

        # Share the inverters' gates between their rows and contact each on its level
        for device, index, net in ((ENABLE_NMOS, 0, "SE"), (OUTPUT_NMOS, 0, "P"), (OUTPUT_NMOS, 1, "Q")):
            self.gate_run(drawing, device, index, plan["nmos_b"], small_p)
            style.gate_contact(drawing, self.gate_x(device, index), plan[f"b_{net}"])

        # Bring the switch's gates down to a bar on the SEB level
        for index in range(len(SWITCH.gates)):
            self.gate_run(drawing, SWITCH, index, plan["b_SEB"], self.centre_y(SWITCH, plan))
        self.gate_bar(drawing, SWITCH, 0, 1, plan["b_SEB"])

        # Share the two middle latch gates with the latch NMOS, and join each net's pair in a bar
        for index in (1, 2):
            self.gate_run(drawing, LATCH_PMOS, index, latch_p, latch_n)
        self.gate_run(drawing, LATCH_PMOS, 0, latch_p, plan["a_1"])
        self.gate_run(drawing, LATCH_PMOS, 3, latch_p, plan["a_0"])
        self.gate_bar(drawing, LATCH_PMOS, 0, 1, plan["a_1"])
        self.gate_bar(drawing, LATCH_PMOS, 2, 3, plan["a_0"])

        # Bring the resets' gates up to a bar on the SE level
        for index in range(len(RESETS.gates)):
            self.gate_run(drawing, RESETS, index, self.centre_y(RESETS, plan), plan["a_0"])
        self.gate_bar(drawing, RESETS, 0, 1, plan["a_0"])

        # Bring the release gates up to their levels
        for device in (RELEASE_P, RELEASE_Q):
            net = device.gates[0]
            self.gate_run(drawing, device, 0, self.centre_y(device, plan), plan[f"c_{net}"])
            style.gate_contact(drawing, self.gate_x(device, 0), plan[f"c_{net}"])

    def risers(self, plan: dict) -> list:
        """Every Metal3 riser of the second stage as (x, stacked pad heights, level heights)."""
        latch_p, latch_n = self.centre_y(LATCH_PMOS, plan), self.centre_y(LATCH_NMOS, plan)
        release, resets = self.centre_y(RELEASE_P, plan), self.centre_y(RESETS, plan)
        small_p, small_n = self.centre_y(ENABLE_PMOS, plan), plan["nmos_b"]
        risers = [
            (self.net_x(LATCH_PMOS, "P"), [latch_p, latch_n, release], [plan["a_0"], plan["b_P"]]),
            (self.net_x(LATCH_PMOS, "Q"), [latch_p, latch_n, release], [plan["a_1"], plan["b_Q"]]),
            (self.net_x(RESETS, "X"), [resets], [plan["c_X"]]),
            (self.net_x(RESETS, "Y"), [resets], [plan["c_Y"]]),
            (self.net_x(ENABLE_PMOS, "SEB"), [small_p, small_n], [plan["b_SEB"]]),
            (self.net_x(OUTPUT_PMOS, "A"), [small_p, small_n], []),
            (self.net_x(OUTPUT_PMOS, "B"), [small_p, small_n], []),
        ]
        for net in ("P", "Q"):
            x = self.net_x(LATCH_PMOS, net)
            if {self.net_x(LATCH_NMOS, net), self.net_x(RELEASE_P if net == "P" else RELEASE_Q, net)} != {x}:
                raise RuleError(f"{self.name}: the {net} columns of the latch NMOS and release device do not sit under the latch PMOS column")
        return risers

    def connect_columns(self, drawing: Drawing, plan: dict) -> None:
        """Stack vias on the signal columns and join each net's columns and levels with a Metal3 riser.

        The wide rows take narrow stacks, whose Metal2 runs along the riser,
        so that the stacks of neighbouring columns keep M2.b.
        """
        half3 = self.rule("M3.a") // 2
        endcap = self.rule("V2.a") // 2 + self.rule("M3.c1")
        small = (plan["nmos_b"], self.centre_y(ENABLE_PMOS, plan), self.centre_y(RESETS, plan))
        for x, pads, levels in self.risers(plan):
            for y in pads:
                if y in small:
                    self.style.stack(drawing, x, y)
                else:
                    self.narrow_stack(drawing, x, y)
            for y in levels:
                self.style.via(drawing, "Via2", x, y)
            ys = pads + levels
            drawing.box("Metal3", x - half3, min(ys) - endcap, x + half3, max(ys) + endcap)

    def level_points(self, plan: dict) -> dict:
        """Every (net, level height) with the x of each contact, riser and line that it joins."""
        points = {key: list(xs) for key, xs in self.contacts(plan).items()}
        for x, _, levels in self.risers(plan):
            for y in levels:
                net = next(net for (net, height) in points if height == y and self.joins(net, x))
                points[(net, y)].append(x)
        points[("SE", plan["b_SE"])].append(self.se_riser)
        points[("SE", plan["a_0"])].append(self.se_riser)
        centre, offset = self.centre, self.input_pair.line_offset
        points[("X", plan["c_X"])].append(centre - offset)
        points[("Y", plan["c_Y"])].append(centre + offset)
        return points

    def joins(self, net: str, x: int) -> bool:
        """Whether the riser at x carries net."""
        devices = {"P": LATCH_PMOS, "Q": LATCH_PMOS, "X": RESETS, "Y": RESETS, "SEB": ENABLE_PMOS}
        return net in devices and self.net_x(devices[net], net) == x

    def route_levels(self, drawing: Drawing, plan: dict) -> None:
        """Run each net's Metal2 along its level between the points it joins.

        The shorter of P's and Q's lines under the output inverters is drawn
        on past its riser to the other's length, so that both latch nodes
        carry the same wire.
        """
        half = self.rule("M2.a") // 2
        endcap = self.via_reach
        spans = {key: [min(xs) - endcap, max(xs) + endcap] for key, xs in self.level_points(plan).items()}
        p, q = spans[("P", plan["b_P"])], spans[("Q", plan["b_Q"])]
        short, long = (p, q) if p[1] - p[0] < q[1] - q[0] else (q, p)
        short[0] -= (long[1] - long[0]) - (short[1] - short[0])
        for (net, y), (left, right) in spans.items():
            drawing.box("Metal2", left, y - half, right, y + half)

    def route_enable(self, drawing: Drawing, plan: dict) -> kdb.Box:
        """Draw the SE line over the ring's bottom side and the right riser to both SE levels; return the line."""
        half3 = self.rule("M3.a") // 2
        y = plan["se_line"]
        line = drawing.box("Metal3", 0, y - half3, self.width, y + half3)
        x = self.se_riser
        for level in (plan["b_SE"], plan["a_0"]):
            self.style.via(drawing, "Via2", x, level)
        top = plan["a_0"] + self.rule("V2.a") // 2 + self.rule("M3.c1")
        drawing.box("Metal3", x - half3, y - half3, x + half3, top)
        return line

    def route_supplies(self, drawing: Drawing, plan: dict) -> None:
        """Run the supply columns to the ring, the VSS strap and the tie, T2 to its bar, and the tie to the rail."""
        rule, style = self.rule, self.style
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        ring_middle = plan["ring_bottom"] + nm(self.ring_width) // 2

        # Strap VSS across the ring between the latch NMOS and the release devices
        strap, half = plan["vss_strap"], rule("M1.a")
        drawing.box("Metal1", self.ring_left - nm(self.ring_width) // 2, strap - half, self.width - self.ring_left + nm(self.ring_width) // 2, strap + half)

        # Run each supply column to its ring side, strap or tie
        targets = {"nmos_b": ring_middle, "nmos_a": strap, "release": strap, "pmos_b": plan["tie"], "pmos_a": plan["tie"]}
        for device in DEVICES:
            y = self.centre_y(device, plan)
            for index, net in enumerate(device.columns):
                if net in ("VDD", "VSS"):
                    x = self.column_x(device, index)
                    target = targets[device.row]
                    drawing.box("Metal1", x - strip, min(y, target), x + strip, max(y, target))

        # Join the latch's T2 columns in a bar above the tie
        bar, half1 = plan["t2_bar"], rule("M1.a") // 2
        columns = [self.column_x(LATCH_PMOS, index) for index, net in enumerate(LATCH_PMOS.columns) if net == "T2"]
        drawing.box("Metal1", min(columns) - strip, bar - half1, max(columns) + strip, bar + half1)
        for x in columns:
            drawing.box("Metal1", x - strip, bar, x + strip, self.centre_y(LATCH_PMOS, plan))

        # Take the switch's T2 over to the latch's middle column and up across the tie to the bar on Metal2
        x, y = self.net_x(SWITCH, "T2"), self.centre_y(SWITCH, plan)
        middle = self.column_x(LATCH_PMOS, 2)
        half2, endcap = rule("M2.a") // 2, self.via_reach
        style.via(drawing, "Via1", x, y)
        style.via(drawing, "Via1", middle, bar)
        drawing.box("Metal1", middle - strip, bar - endcap, middle + strip, bar + endcap)
        drawing.box("Metal2", min(x, middle) - endcap, y - half2, max(x, middle) + endcap, y + half2)
        drawing.box("Metal2", middle - half2, y - half2, middle + half2, bar + endcap)

        # Take VDD from the tie's left end down to the rail, left of the DOUT latch
        tie_via = self.well_box.left + rule("NW.c") + self.well_tie.pad // 2
        vdd = self.vdd_line
        style.via(drawing, "Via1", tie_via, plan["tie"])
        drawing.box("Metal1", tie_via - strip, plan["tie"] - endcap, tie_via + strip, plan["tie"] + endcap)
        drawing.box("Metal2", vdd - half2, plan["tie"] - half2, tie_via + endcap, plan["tie"] + half2)
        style.via(drawing, "Via1", vdd, plan["rail"])
        drawing.box("Metal2", vdd - half2, plan["rail"] - endcap, vdd + half2, plan["tie"] + half2)

    def route_outputs(self, drawing: Drawing, plan: dict) -> None:
        """Take A and B down over the ring to their contacts on the DOUT latch."""
        half2 = self.rule("M2.a") // 2
        turn = plan["ring_bottom"] + nm(self.ring_width) // 2
        for net in ("A", "B"):
            x = self.net_x(OUTPUT_NMOS, net)
            contact = self.input_contact(net)[2]
            drawing.box("Metal2", x - half2, turn - half2, x + half2, plan["nmos_b"])
            drawing.box("Metal2", min(x, contact) - half2, turn - half2, max(x, contact) + half2, turn + half2)
            drawing.box("Metal2", contact - half2, plan["inputs"] - self.via_reach, contact + half2, turn + half2)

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
        drawing.box("Metal3", x - half3, plan["se_line"], x + half3, t + self.via_reach)

    def connect_pairs(self, drawing: Drawing, plan: dict) -> dict:
        """Join the pairs' lines to the tail and the release levels, and bring out the reference gates; return D and DB."""
        style, rule = self.style, self.rule
        centre, offset = self.centre, self.input_pair.line_offset
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        endcap = self.via_reach
        top = plan["input"] + self.input_pair.row.total_length - endcap

        # Run T down the pairs' centre line, and X and Y down to their levels
        t = plan["tail"] + self.tail.contact_columns()[1]
        drawing.box("Metal2", centre - half2, t - endcap, centre + half2, top)
        for net, x in (("X", centre - offset), ("Y", centre + offset)):
            drawing.box("Metal2", x - half2, plan[f"c_{net}"] - half2, x + half2, top)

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
