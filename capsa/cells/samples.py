"""Primitive samples."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.primitives import DecapArray, GuardRing, MatchedPair, MosArray, TapStrap
from capsa.tech import RuleError, load_kit
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.samples"

# Clear space between the sense pair and its ring, all round
RING_CLEARANCE = 300


def label_ports(drawing: Drawing, child: Drawing, transform: kdb.Trans, names: dict | None = None) -> None:
    """Label a placed child's ports in the top cell, renamed where names says so."""
    for port in child.ports:
        name = (names or {}).get(port.name, port.name)
        drawing.port(name, port.layer, port.box.transformed(transform), direction=port.direction, use=port.use)


def tie_offset(device: Drawing, tie: TapStrap) -> int:
    """The height of a tie's centre line below a device, clear of its Activ, poly, Metal1, implant and gates."""
    tech = tie.tech
    activ, poly, metal = (device.region(layer).bbox() for layer in ("Activ", "GatPoly", "Metal1"))
    half = tie.pad // 2
    limits = [
        activ.bottom - tech.value("Act.b") - half,
        poly.bottom - tech.value("Gat.d") - half,
        metal.bottom - tech.value("M1.b") - tie.metal_half_height,
    ]
    implant = device.region("pSD")
    if tie.kind == "well" and not implant.is_empty():
        limits.append(implant.bbox().bottom - tech.value("pSD.d1") - half)
    if tie.kind == "substrate":
        reach = tie.draw().region("pSD").bbox().top
        limits += [activ.bottom - tech.value("pSD.d") - reach, activ.bottom - tech.value("pSD.j") - reach]
    return min(limits)


def with_primitive(primitive, name: str, ports: list[str], lines: list[str]) -> str:
    """The primitive's own subcircuit, then the sample's around it."""
    return primitive.spice() + spice_subckt(name, ports, lines, GENERATOR)


@dataclass(frozen=True)
class TiedDevice:
    """One MosArray finger with a tap strap below it, its gate brought to a contact above the channel.

    The tie carries the device's bulk, so LVS sees the tie serve the device.
    """

    name: str
    device: MosArray
    tie: TapStrap
    bulk: str = "B"

    def __post_init__(self):
        if self.device.fingers != 1:
            raise RuleError(f"{self.name}: fingers = {self.device.fingers}: a tied device sample holds one finger")
        if (self.tie.kind == "well") != self.device.is_pmos:
            raise RuleError(f"{self.name}: a {self.tie.kind} tie can't carry the bulk of {self.device.device}")

    @property
    def tech(self):
        return self.device.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    def parts(self) -> list:
        return [self.device, self.tie]

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        device = self.device.draw()
        drawing.place(device, kdb.Trans(0, 0))
        gate = self.connect_gate(drawing)
        tie = self.add_tie(drawing, device)
        self.add_ports(drawing, gate, tie)
        drawing.move_to_origin()
        return drawing

    def connect_gate(self, drawing: Drawing) -> kdb.Box:
        """Run the gate up to a contact clear of the column pads; return its Metal1 pad."""
        mos = self.device
        contact = self.rule("Cnt.a")
        landing = contact + 2 * self.rule("Cnt.d")
        side = landing
        while side * side < self.rule("M1.d"):
            side += 2 * self.tech.grid
        channel = mos.width_nm // 2
        y = max(
            mos.pad_reach + self.rule("M1.b") + side // 2,
            channel + self.rule("Cnt.e") + contact // 2,
            channel + self.rule("Gat.d") + landing // 2,
        )
        left = mos.gate_left(0)
        x = left + mos.length_nm // 2
        wide = max(landing, mos.length_nm) // 2

        # Draw the gate's run, the landing and its contact
        drawing.box("GatPoly", left, channel, left + mos.length_nm, y + landing // 2)
        drawing.box("GatPoly", x - wide, y - landing // 2, x + wide, y + landing // 2)
        drawing.box("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        return drawing.box("Metal1", x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def add_tie(self, drawing: Drawing, device: Drawing) -> kdb.Box:
        """Place the tie below the device, in one NWell with a PMOS; return the tie's Metal1."""
        tie = self.tie
        y = tie_offset(device, tie)
        tie_drawing = tie.draw()
        drawing.place(tie_drawing, kdb.Trans(0, y))
        if tie.kind == "well":
            box = device.region("NWell").bbox() + tie_drawing.region("NWell").bbox().moved(0, y)
            drawing.box("NWell", box.left, box.bottom, box.right, box.top)
        return tie_drawing.region("Metal1").bbox().moved(0, y)

    def add_ports(self, drawing: Drawing, gate: kdb.Box, tie: kdb.Box) -> None:
        mos = self.device
        strip = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        reach = mos.pad_reach
        source, drain = mos.contact_columns()
        drawing.port("D", "Metal1", kdb.Box(drain - strip, -reach, drain + strip, reach))
        drawing.port("G", "Metal1", gate)
        drawing.port("S", "Metal1", kdb.Box(source - strip, -reach, source + strip, reach))
        drawing.port(self.bulk, "Metal1", tie)

    def spice(self) -> str:
        ports = ["D", "G", "S", self.bulk]
        return with_primitive(self.device, self.name, ports, [f"X1 {' '.join(ports)} {self.device.name}"])


def mos_array_sample(kit: str = "ihp-sg13g2") -> TiedDevice:
    """A precharge pull-up with its well tie."""
    device = MosArray("sg13_lv_pmos", 0.5, 0.13, kit=kit)
    return TiedDevice("sample_mos_array", device, TapStrap("well", device.total_length / 1000, kit=kit))


def tap_strap_sample(tie: TapStrap) -> TiedDevice:
    """The bit-cell strap's substrate tie under a pull-down of the core's width."""
    device = MosArray("sg13_lv_nmos", 0.18, 0.13, kit=tie.kit)
    return TiedDevice("sample_tap_strap", device, tie, bulk="VSS")


def sense_pair(kit: str = "ihp-sg13g2") -> MatchedPair:
    """The sense amplifier's bit-line input pair."""
    return MatchedPair(MosArray("sg13_lv_nmos", 1.0, 0.4, 4, kit=kit), "ABBA", 1)


@dataclass(frozen=True)
class MatchedPairSample:
    """The sense amplifier's bit-line input pair with a substrate tie below it."""

    name: str = "sample_matched_pair"
    kit: str = "ihp-sg13g2"

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def pair(self) -> MatchedPair:
        return sense_pair(self.kit)

    @property
    def tie(self) -> TapStrap:
        return TapStrap("substrate", self.pair.row.total_length / 1000, kit=self.kit)

    def parts(self) -> list:
        return [self.pair.row, self.pair, self.tie]

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        pair = self.pair.draw()
        drawing.place(pair, kdb.Trans(0, 0))
        label_ports(drawing, pair, kdb.Trans(0, 0))

        # Tie the substrate below the pair
        tie = self.tie
        y = tie_offset(pair, tie)
        tie_drawing = tie.draw()
        drawing.place(tie_drawing, kdb.Trans(0, y))
        drawing.port("B", "Metal1", tie_drawing.region("Metal1").bbox().moved(0, y))
        drawing.move_to_origin()
        return drawing

    def spice(self) -> str:
        pair = self.pair
        return with_primitive(pair, self.name, ["DA", "GA", "DB", "GB", "S", "B"], [f"X1 DA GA DB GB S B {pair.name}"])


@dataclass(frozen=True)
class GuardRingSample:
    """The sense pair inside a substrate ring, which carries the pair's bulk."""

    name: str = "sample_guard_ring"
    kit: str = "ihp-sg13g2"

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def pair(self) -> MatchedPair:
        return sense_pair(self.kit)

    @property
    def ring(self) -> GuardRing:
        box = self.pair.draw().bbox()
        width = (box.width() + 2 * RING_CLEARANCE) / 1000
        height = (box.height() + 2 * RING_CLEARANCE) / 1000
        return GuardRing("substrate", width, height, kit=self.kit)

    def parts(self) -> list:
        return [self.pair.row, self.pair, self.ring]

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        ring = self.ring.draw()
        drawing.place(ring, kdb.Trans(0, 0))
        label_ports(drawing, ring, kdb.Trans(0, 0))

        # Centre the pair in the ring's hole
        pair = self.pair.draw()
        box = pair.bbox()
        move = kdb.Trans(RING_CLEARANCE - box.left, RING_CLEARANCE - box.bottom)
        drawing.place(pair, move)
        label_ports(drawing, pair, move)
        drawing.move_to_origin()
        return drawing

    def spice(self) -> str:
        pair, ring = self.pair, self.ring
        ports = ["DA", "GA", "DB", "GB", "S", ring.net]
        lines = [f"X1 DA GA DB GB S {ring.net} {pair.name}", f"X2 {ring.net} {ring.name}"]
        return pair.spice() + ring.spice() + spice_subckt(self.name, ports, lines, GENERATOR)


def decap_unit(kit: str = "ihp-sg13g2") -> DecapArray:
    """The tile's decap unit, PMOS for its low gate leakage."""
    return DecapArray("sg13_lv_pmos", 2.0, 2.0, 4, 2, kit=kit)


@dataclass(frozen=True)
class DecapSample:
    """The tile's decap unit with its own well ties."""

    name: str = "sample_decap_array"
    kit: str = "ihp-sg13g2"

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def decap(self) -> DecapArray:
        return decap_unit(self.kit)

    def parts(self) -> list:
        return [self.decap]

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        decap = self.decap.draw()
        drawing.place(decap, kdb.Trans(0, 0))
        label_ports(drawing, decap, kdb.Trans(0, 0))
        drawing.move_to_origin()
        return drawing

    def spice(self) -> str:
        decap = self.decap
        return with_primitive(decap, self.name, ["VDD", "VSS"], [f"X1 VDD VSS {decap.name}"])
