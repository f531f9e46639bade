"""6T bit cells."""

from dataclasses import dataclass, field
from functools import cached_property

import klayout.db as kdb

from capsa.cells.table import CONNECTIONS, CellSizing
from capsa.primitives import MosArray, TapStrap
from capsa.tech import RuleError, load_kit
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.bitcell"

# Port order of every bit cell: bit lines, word line, supplies
PORTS = ["BL", "BLB", "WL", "VDD", "VSS"]

# Node that a wired core ties to VDD, by the value it holds
WIRED = {"": "", "zero": "QB", "one": "Q"}

# Quarter turn that stands a MosArray upright: its channel then runs along y
TURN = 1


class LayoutError(RuntimeError):
    """A size combination that this topology can't draw within the rules."""


def up(value: int, step: int) -> int:
    """Round up to a multiple of step."""
    return -(-value // step) * step


@dataclass
class CorePlan:
    """Every coordinate of the core, in nanometres, origin at the lower left."""

    width: int = 0
    height: int = 0
    # Columns
    edge: int = 0
    left_strip: int = 0
    left_gap: int = 0
    centre: int = 0
    bitline: int = 0
    well_edge: int = 0
    implant_edge: int = 0
    # Device origins along y, before the turn
    starts: dict = field(default_factory=dict)
    # Node heights
    gate_a: int = 0
    gate_b: int = 0
    wordline_left: int = 0
    wordline_right: int = 0
    q_centre: int = 0
    qb_centre: int = 0
    q_left: int = 0
    qb_right: int = 0
    vss_left: int = 0
    vss_right: int = 0
    bl: int = 0
    blb: int = 0
    vdd: int = 0
    # Metal3 and Metal4
    rail: int = 0
    wl_left: int = 0
    wl_right: int = 0
    strap_via: int = 0

    def mirror_x(self, x: int) -> int:
        return self.width - x

    def mirror_y(self, y: int) -> int:
        return self.height - y


@dataclass(frozen=True)
class BitcellCore:
    """The 6T core of a bit cell, at the pitch that an array steps.

    With wired set to zero or one, a via ties QB or Q to the VDD line, so
    that the core holds that value from power-up as a dummy cell and reads
    it through the same access and pull-down devices as a data cell.
    """

    sizing: CellSizing
    kit: str = "ihp-sg13g2"
    wired: str = ""

    def __post_init__(self):
        if self.wired not in WIRED:
            raise RuleError(f"wired = {self.wired!r}: a core is wired to one of {', '.join(repr(value) for value in WIRED)}")

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def name(self) -> str:
        return f"{self.sizing.cell}_core" + (f"_{self.wired}" if self.wired else "")

    @property
    def tied(self) -> str:
        """The node that the wiring ties to VDD, or none."""
        return WIRED[self.wired]

    def devices(self) -> dict:
        """One MosArray per device, from the sizing table."""
        arrays = {}
        for name, size in self.sizing.devices.items():
            try:
                arrays[name] = MosArray(size.device, size.width, size.length, pad_area=False, kit=self.kit)
            except RuleError as error:
                raise RuleError(f"{self.sizing.cell}.{name}: {error}") from error
        return arrays

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    # Plan

    def plan(self) -> CorePlan:
        return self.planned

    # Plan the core once, since an array, its straps and the periphery ask for it thousands of times
    @cached_property
    def planned(self) -> CorePlan:
        plan = CorePlan()
        devices = self.devices()
        self.plan_strips_along_y(plan, devices)
        self.plan_columns(plan, devices)
        self.plan_upper_metal(plan)
        self.check_plan(plan, devices)
        return plan

    def plan_strips_along_y(self, plan: CorePlan, devices: dict) -> None:
        """Stack each strip from its gates, then frame all three strips."""
        pul, pur, pdl, pdr, pgl, pgr = (devices[name] for name in ("PUL", "PUR", "PDL", "PDR", "PGL", "PGR"))

        def gate_centre(array: MosArray) -> int:
            return array.gate_left(0) + array.length_nm // 2

        # PMOS strip around its VDD contact at y = 0
        starts = {"PUL": -pul.contact_x(1), "PUR": -pur.contact_x(0)}
        gate_a = starts["PUL"] + gate_centre(pul)
        gate_b = starts["PUR"] + gate_centre(pur)

        # Pull-downs on the PMOS gate lines, access devices sharing their node
        starts["PDL"] = gate_a - gate_centre(pdl)
        q_left = starts["PDL"] + pdl.contact_x(1)
        starts["PGL"] = q_left - pgl.contact_x(0)
        starts["PDR"] = gate_b - gate_centre(pdr)
        qb_right = starts["PDR"] + pdr.contact_x(0)
        starts["PGR"] = qb_right - pgr.contact_x(1)

        # Frame the strips with half an Activ space to the next row
        bottoms = [starts["PUL"], starts["PDL"], starts["PGR"]]
        tops = [
            starts["PUR"] + pur.total_length,
            starts["PGL"] + pgl.total_length,
            starts["PDR"] + pdr.total_length,
        ]
        margin = up(self.rule("Act.b") // 2, self.tech.grid)
        shift = margin - min(bottoms)
        plan.height = up(max(tops) + shift + margin, 2 * self.tech.grid)
        plan.starts = {name: start + shift for name, start in starts.items()}

        # Node heights
        plan.vdd = shift
        plan.gate_a = gate_a + shift
        plan.gate_b = gate_b + shift
        plan.q_centre = plan.starts["PUL"] + pul.contact_x(0)
        plan.qb_centre = plan.starts["PUR"] + pur.contact_x(1)
        plan.q_left = q_left + shift
        plan.qb_right = qb_right + shift
        plan.vss_left = plan.starts["PDL"] + pdl.contact_x(0)
        plan.vss_right = plan.starts["PDR"] + pdr.contact_x(1)
        plan.bl = plan.starts["PGL"] + pgl.contact_x(1)
        plan.blb = plan.starts["PGR"] + pgr.contact_x(0)
        plan.wordline_left = plan.starts["PGL"] + gate_centre(pgl)
        plan.wordline_right = plan.starts["PGR"] + gate_centre(pgr)

    def plan_columns(self, plan: CorePlan, devices: dict) -> None:
        """Place the columns from the left edge inward, then mirror."""
        rule = self.rule
        nmos = [devices[name] for name in ("PDL", "PDR", "PGL", "PGR")]
        pmos = [devices[name] for name in ("PUL", "PUR")]
        access = [devices[name] for name in ("PGL", "PGR")]
        half_contact = rule("Cnt.a") // 2
        half_pad = half_contact + rule("Cnt.d")
        half_via = rule("V1.a") // 2
        half_m2 = rule("M2.a") // 2
        nmos_reach = max(array.half_height for array in nmos)
        pmos_reach = max(array.half_height for array in pmos)
        nmos_gate = max(array.width_nm // 2 for array in nmos)
        pmos_gate = max(array.width_nm // 2 for array in pmos)
        access_gate = max(array.width_nm // 2 for array in access)

        # Edge column: its vias, pads and poly clear the mirrored neighbour
        plan.edge = max(half_via + rule("V1.b") // 2, half_pad + rule("Gat.b") // 2, half_m2 + up(rule("M2.b"), 2) // 2)

        # Left NMOS strip clears the word-line poly contact
        plan.left_strip = plan.edge + half_contact + rule("Cnt.e") + nmos_reach

        # Bit line a wide-line space right of the edge pads
        # Mirrored columns merge their edge pads, and straps bridge them to the next
        # core's pads, into lines wider than 0.39 um with runs over 1 um, hence M2.e.
        plan.bitline = plan.edge + 2 * half_m2 + max(rule("M2.b"), rule("M2.e"))
        bitline_metal = plan.bitline + half_via + rule("V1.c1")

        # Gap contact of the Q node: clear of Activ, the access endcap and the bit-line pad
        plan.left_gap = plan.left_strip + max(
            nmos_reach + rule("Cnt.e") + half_contact,
            access_gate + rule("Gat.c") + rule("Gat.b") + half_pad,
            2 * half_contact + rule("M1.b"),
            bitline_metal - plan.left_strip + rule("M1.b") + half_contact,
        )

        # PMOS strip: clear of the gap contact, the wells and the implant rules
        vdd_pad = half_via + rule("V1.c")
        centre = max(
            plan.left_gap + half_contact + rule("Cnt.e") + pmos_reach,
            plan.left_gap + half_contact + rule("M1.b") + vdd_pad,
            plan.left_strip + nmos_reach + rule("NW.d") + rule("NW.c") + pmos_reach,
            plan.left_strip + nmos_gate + rule("pSD.j") + max(pmos_gate + rule("pSD.i"), pmos_reach + rule("pSD.c")),
        )
        plan.centre = up(centre, self.tech.grid)
        plan.width = 2 * plan.centre

        # Well and implant edges between the strips
        low = plan.left_strip + nmos_reach + rule("NW.d")
        high = plan.centre - pmos_reach - rule("NW.c")
        plan.well_edge = up((low + high) // 2, self.tech.grid)
        low = plan.left_strip + max(nmos_gate + rule("pSD.j"), nmos_reach + rule("pSD.d"))
        high = plan.centre - max(pmos_gate + rule("pSD.i"), pmos_reach + rule("pSD.c"))
        plan.implant_edge = min(max(plan.well_edge, low), high)

    def plan_upper_metal(self, plan: CorePlan) -> None:
        """Heights of the Metal3 rails and word line."""
        rule = self.rule
        half_via = rule("V2.a") // 2
        plan.strap_via = half_via + rule("V2.b") // 2
        plan.rail = plan.strap_via + half_via + rule("M3.c")
        # The rails merge with the strap's rail into wide metal, hence M3.e
        half_line = rule("M3.a") // 2
        space = max(rule("M3.b"), rule("M3.e"))
        low = plan.rail + space + half_line
        high = plan.height - plan.rail - space - half_line
        if low > high:
            raise LayoutError(f"{self.name}: no room for the Metal3 word line between the rails")
        plan.wl_left = min(max(plan.wordline_left, low), high)
        plan.wl_right = min(max(plan.wordline_right, low), high)

    def check_plan(self, plan: CorePlan, devices: dict) -> None:
        """Spacings that the plan does not build in by construction."""
        rule = self.rule
        pad = self.edge_pads(plan)
        if pad["wl_left"].bottom - pad["vss_left"].top < rule("M2.b"):
            raise LayoutError(f"{self.name}: word-line and VSS pads of the left edge column are under M2.b")
        if pad["vss_right"].bottom - pad["wl_right"].top < rule("M2.b"):
            raise LayoutError(f"{self.name}: word-line and VSS pads of the right edge column are under M2.b")
        wl_pad_bottom = plan.wordline_left - rule("V1.a") // 2 - rule("V1.c1")
        vss_bar_top = plan.vss_left + rule("V1.a") // 2 + rule("V1.c")
        if wl_pad_bottom - vss_bar_top < rule("M1.b"):
            raise LayoutError(f"{self.name}: word-line contact and VSS bar of the left edge are under M1.b")
        poly_gap = plan.wordline_left - rule("Cnt.a") // 2 - rule("Cnt.d") - plan.gate_a - devices["PDL"].length_nm // 2
        if poly_gap < rule("Gat.b"):
            raise LayoutError(f"{self.name}: word-line poly pad and the PDL gate line are under Gat.b")
        separation = plan.gate_b - plan.gate_a - rule("Cnt.a") // 2 - rule("Cnt.d")
        separation -= max(devices["PUL"].length_nm, devices["PUR"].length_nm) // 2
        if separation < rule("Gat.b"):
            raise LayoutError(f"{self.name}: a gate-line contact pad and the other gate line are under Gat.b")

    def edge_pads(self, plan: CorePlan) -> dict:
        """Metal2 pads of the edge columns, each large enough for M2.d."""
        rule = self.rule
        half_via = rule("V1.a") // 2
        endcap = rule("M2.c1")
        width = plan.edge + rule("M2.a") // 2
        least = up(-(-rule("M2.d") // width), 2 * self.tech.grid)

        step = 2 * self.tech.grid

        def pad(low: int, high: int, anchor: str) -> kdb.Box:
            bottom = (low - half_via - endcap) // step * step
            top = up(high + half_via + endcap, step)
            if top - bottom < least:
                if anchor == "bottom":
                    top = bottom + least
                elif anchor == "top":
                    bottom = top - least
                else:
                    middle = (bottom + top) // 2
                    bottom, top = middle - least // 2, middle + least // 2
            return kdb.Box(0, bottom, width, top)

        vss_left = pad(min(plan.vss_left, plan.strap_via), max(plan.vss_left, plan.strap_via), "bottom")
        vss_left = kdb.Box(0, 0, vss_left.right, vss_left.top)
        wl_left = pad(min(plan.wordline_left, plan.wl_left), max(plan.wordline_left, plan.wl_left), "middle")
        top_via = plan.mirror_y(plan.strap_via)
        vss_right = pad(min(plan.vss_right, top_via), max(plan.vss_right, top_via), "top")
        vss_right = kdb.Box(0, vss_right.bottom, width, plan.height)
        wl_right = pad(min(plan.wordline_right, plan.wl_right), max(plan.wordline_right, plan.wl_right), "middle")
        right = lambda box: kdb.Box(plan.width - box.right, box.bottom, plan.width, box.top)
        return {"vss_left": vss_left, "wl_left": wl_left, "vss_right": right(vss_right), "wl_right": right(wl_right)}

    # Layout

    def draw(self) -> Drawing:
        plan = self.plan()
        devices = self.devices()
        drawing = Drawing(self.name, self.tech)
        self.place_devices(drawing, plan, devices)
        self.connect_poly(drawing, plan, devices)
        self.add_wells(drawing, plan, devices)
        self.route_metal1(drawing, plan)
        self.route_metal2(drawing, plan)
        self.route_upper_metal(drawing, plan)
        self.add_ports(drawing, plan)
        return drawing

    def strip_x(self, plan: CorePlan, name: str) -> int:
        if name in ("PDL", "PGL"):
            return plan.left_strip
        if name in ("PDR", "PGR"):
            return plan.mirror_x(plan.left_strip)
        return plan.centre

    def place_devices(self, drawing: Drawing, plan: CorePlan, devices: dict) -> None:
        for name, array in devices.items():
            transform = kdb.Trans(TURN, False, self.strip_x(plan, name), plan.starts[name])
            drawing.place(array.draw(), transform)

    def poly_contact(self, drawing: Drawing, x: int, y: int) -> None:
        """Poly pad and contact in a gap, well clear of any Activ."""
        half = self.rule("Cnt.a") // 2
        pad = half + self.rule("Cnt.d")
        drawing.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        drawing.box("Cont", x - half, y - half, x + half, y + half)

    def connect_poly(self, drawing: Drawing, plan: CorePlan, devices: dict) -> None:
        """Join each gate line and end it in a poly contact."""
        length = {name: array.length_nm for name, array in devices.items()}
        right_strip = plan.mirror_x(plan.left_strip)
        right_gap = plan.mirror_x(plan.left_gap)

        # Gate line QB: PDL to PUL, on to the contact right of the PMOS strip
        half = min(length["PDL"], length["PUL"]) // 2
        drawing.box("GatPoly", plan.left_strip, plan.gate_a - half, right_gap, plan.gate_a + half)
        self.poly_contact(drawing, right_gap, plan.gate_a)

        # Gate line Q: PDR to PUR, on to the contact left of the PMOS strip
        half = min(length["PDR"], length["PUR"]) // 2
        drawing.box("GatPoly", plan.left_gap, plan.gate_b - half, right_strip, plan.gate_b + half)
        self.poly_contact(drawing, plan.left_gap, plan.gate_b)

        # Access gates out to the word-line contacts at the edges
        half = length["PGL"] // 2
        drawing.box("GatPoly", plan.edge, plan.wordline_left - half, plan.left_strip, plan.wordline_left + half)
        self.poly_contact(drawing, plan.edge, plan.wordline_left)
        half = length["PGR"] // 2
        right_edge = plan.mirror_x(plan.edge)
        drawing.box("GatPoly", right_strip, plan.wordline_right - half, right_edge, plan.wordline_right + half)
        self.poly_contact(drawing, right_edge, plan.wordline_right)

    def add_wells(self, drawing: Drawing, plan: CorePlan, devices: dict) -> None:
        """NWell and pSD columns over the PMOS strip, past the pitch where the rules ask."""
        pmos = drawing.region("Activ") & kdb.Region(kdb.Box(plan.well_edge, -plan.height, plan.mirror_x(plan.well_edge), 2 * plan.height))
        box = pmos.bbox()
        reach = self.rule("NW.c")
        drawing.box("NWell", plan.well_edge, min(0, box.bottom - reach), plan.mirror_x(plan.well_edge), max(plan.height, box.top + reach))
        reach = self.rule("pSD.c")
        drawing.box("pSD", plan.implant_edge, box.bottom - reach, plan.mirror_x(plan.implant_edge), box.top + reach)

    def via1_landing(self, drawing: Drawing, x: int, y: int) -> None:
        """Via1 on a Metal1 pad with endcaps above and below, grown to M1.d."""
        rule = self.rule
        side = rule("V1.a") // 2 + rule("V1.c")
        reach = max(rule("V1.a") // 2 + rule("V1.c1"), up(-(-rule("M1.d") // (2 * side)), 2 * self.tech.grid) // 2)
        drawing.box("Metal1", x - side, y - reach, x + side, y + reach)
        self.via1(drawing, x, y)

    def bar_height(self, width: int) -> int:
        """Height of a Metal1 bar that lands a via with endcaps above and below and meets M1.d."""
        rule = self.rule
        least = 2 * (rule("V1.a") // 2 + rule("V1.c1"))
        return max(least, up(-(-rule("M1.d") // width), 2 * self.tech.grid))

    def via1(self, drawing: Drawing, x: int, y: int) -> None:
        half = self.rule("V1.a") // 2
        drawing.box("Via1", x - half, y - half, x + half, y + half)

    def via2(self, drawing: Drawing, x: int, y: int) -> None:
        half = self.rule("V2.a") // 2
        drawing.box("Via2", x - half, y - half, x + half, y + half)

    def via3(self, drawing: Drawing, x: int, y: int) -> None:
        half = self.rule("V3.a") // 2
        drawing.box("Via3", x - half, y - half, x + half, y + half)

    def route_metal1(self, drawing: Drawing, plan: CorePlan) -> None:
        """Cell nodes, supply contacts and via landings on Metal1."""
        rule = self.rule
        half = rule("Cnt.a") // 2
        endcap = rule("M1.c1")
        via = rule("V1.a") // 2
        side = via + rule("V1.c")
        cap = via + rule("V1.c1")
        right_strip = plan.mirror_x(plan.left_strip)
        right_gap = plan.mirror_x(plan.left_gap)

        # Node Q: PMOS strip foot, left gap, PDL drain, gate line Q contact
        # The gap line reaches the drain too, which a long pull-down can push past the gate contact.
        low, high = min(plan.q_centre, plan.q_left) - half, max(plan.gate_b + half + endcap, plan.q_left + half)
        drawing.box("Metal1", plan.left_gap - half, plan.q_centre - half, plan.centre + half, plan.q_centre + half)
        drawing.box("Metal1", plan.left_gap - half, low, plan.left_gap + half, high)
        drawing.box("Metal1", plan.left_strip - half, plan.q_left - half, plan.left_gap + half, plan.q_left + half)

        # Node QB: PMOS strip head, right gap, PDR drain, gate line QB contact
        low, high = min(plan.gate_a - half - endcap, plan.qb_right - half), max(plan.qb_centre, plan.qb_right) + half
        drawing.box("Metal1", plan.centre - half, plan.qb_centre - half, right_gap + half, plan.qb_centre + half)
        drawing.box("Metal1", right_gap - half, low, right_gap + half, high)
        drawing.box("Metal1", right_gap - half, plan.qb_right - half, right_strip + half, plan.qb_right + half)

        # VDD contact up to the Metal2 supply
        self.via1_landing(drawing, plan.centre, plan.vdd)

        # VSS contacts out to the edge columns, via endcaps along the bar
        drawing.box("Metal1", plan.edge - cap, plan.vss_left - side, plan.left_strip + half, plan.vss_left + side)
        self.via1(drawing, plan.edge, plan.vss_left)
        right_edge = plan.mirror_x(plan.edge)
        drawing.box("Metal1", right_strip - half, plan.vss_right - side, right_edge + cap, plan.vss_right + side)
        self.via1(drawing, right_edge, plan.vss_right)

        # Tie Q or QB up to the VDD line on Metal2 over its PMOS contact
        # The via's pad joins the node's own Metal1, which holds the node's M1.d area.
        if self.tied:
            node = plan.q_centre if self.tied == "Q" else plan.qb_centre
            reach = rule("V1.a") // 2 + rule("V1.c1")
            drawing.box("Metal1", plan.centre - side, node - reach, plan.centre + side, node + reach)
            self.via1(drawing, plan.centre, node)

        # Bit-line contacts over to the bit-line vias, via endcaps above and below
        left = min(plan.left_strip - half, plan.bitline - side)
        right = plan.bitline + side
        reach = self.bar_height(right - left) // 2
        drawing.box("Metal1", left, plan.bl - reach, right, plan.bl + reach)
        self.via1(drawing, plan.bitline, plan.bl)
        drawing.box("Metal1", plan.mirror_x(right), plan.blb - reach, plan.mirror_x(left), plan.blb + reach)
        self.via1(drawing, plan.mirror_x(plan.bitline), plan.blb)

        # Word-line contacts and their vias
        self.via1_landing(drawing, plan.edge, plan.wordline_left)
        self.via1_landing(drawing, right_edge, plan.wordline_right)

    def route_metal2(self, drawing: Drawing, plan: CorePlan) -> None:
        """Bit lines and VDD down the cell, pads in the edge columns."""
        half = self.rule("M2.a") // 2
        for x in (plan.bitline, plan.centre, plan.mirror_x(plan.bitline)):
            drawing.box("Metal2", x - half, 0, x + half, plan.height)
        for pad in self.edge_pads(plan).values():
            drawing.box("Metal2", pad.left, pad.bottom, pad.right, pad.top)

    def route_upper_metal(self, drawing: Drawing, plan: CorePlan) -> None:
        """VSS rails and the word line on Metal3, the VSS strap on Metal4."""
        half = self.rule("M3.a") // 2
        right_edge = plan.mirror_x(plan.edge)

        # VSS rails at both edges, joined by the strap
        drawing.box("Metal3", 0, 0, plan.width, plan.rail)
        drawing.box("Metal3", 0, plan.height - plan.rail, plan.width, plan.height)
        self.via2(drawing, plan.edge, plan.strap_via)
        self.via2(drawing, right_edge, plan.mirror_y(plan.strap_via))
        half_strap = self.rule("M4.a") // 2
        drawing.box("Metal4", plan.edge - half_strap, 0, plan.edge + half_strap, plan.height)
        self.via3(drawing, plan.edge, plan.strap_via)
        self.via3(drawing, plan.edge, plan.mirror_y(plan.strap_via))

        # Word line, stepping at the centre between the two access contacts
        drawing.box("Metal3", 0, plan.wl_left - half, plan.centre + half, plan.wl_left + half)
        drawing.box("Metal3", plan.centre - half, plan.wl_right - half, plan.width, plan.wl_right + half)
        drawing.box("Metal3", plan.centre - half, min(plan.wl_left, plan.wl_right) - half, plan.centre + half, max(plan.wl_left, plan.wl_right) + half)
        self.via2(drawing, plan.edge, plan.wl_left)
        self.via2(drawing, right_edge, plan.wl_right)

    def add_ports(self, drawing: Drawing, plan: CorePlan) -> None:
        """Record the array ports; the signed-off cell labels them."""
        # Bit lines down the cell on Metal2
        line = self.rule("M2.a") // 2
        for name, x in (("BL", plan.bitline), ("BLB", plan.mirror_x(plan.bitline))):
            drawing.port(name, "Metal2", kdb.Box(x - line, 0, x + line, plan.height), label=False)

        # Word line on both of its Metal3 segments
        half = self.rule("M3.a") // 2
        drawing.port("WL", "Metal3", kdb.Box(0, plan.wl_left - half, plan.centre, plan.wl_left + half), direction="INPUT", label=False)
        drawing.port("WL", "Metal3", kdb.Box(plan.centre, plan.wl_right - half, plan.width, plan.wl_right + half), direction="INPUT", label=False)

        # Supplies: VDD down the middle, VSS on both rails
        drawing.port("VDD", "Metal2", kdb.Box(plan.centre - line, 0, plan.centre + line, plan.height), use="POWER", label=False)
        drawing.port("VSS", "Metal3", kdb.Box(0, 0, plan.width, plan.rail), use="GROUND", label=False)
        drawing.port("VSS", "Metal3", kdb.Box(0, plan.height - plan.rail, plan.width, plan.height), use="GROUND", label=False)

    # Schematic

    def spice_devices(self) -> list[str]:
        devices = self.devices()
        lines = []
        for name in ("PUL", "PUR", "PDL", "PDR", "PGL", "PGR"):
            nodes = ["VDD" if node == self.tied else node for node in CONNECTIONS[name]]
            lines.append(devices[name].spice_device(f"X{name}", *nodes))
        return lines


@dataclass(frozen=True)
class BitcellStrap:
    """Tap strap row for bit-cell columns: substrate ties under the NMOS strips, a well tie in the NWell column."""

    core: BitcellCore

    @property
    def tech(self):
        return self.core.tech

    @property
    def name(self) -> str:
        return f"bitcell_strap_w{self.core.plan().width}"

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def height(self) -> int:
        """Tie pad plus half an Activ space each side, and clear of the core's pSD."""
        pad = self.rule("Cnt.a") + 2 * self.rule("Cnt.c")
        margin = max(up(self.rule("Act.b") // 2, self.tech.grid), self.rule("pSD.c") - up(self.rule("Act.b") // 2, self.tech.grid) + self.rule("pSD.d1"))
        return pad + 2 * margin

    def ties(self) -> dict:
        plan = self.core.plan()
        margin = up(self.rule("Act.b") // 2, self.tech.grid)
        reach = min(plan.well_edge - self.rule("NW.f"), plan.implant_edge - self.rule("pSD.b") - self.rule("pSD.c1"))
        substrate = reach - margin
        well = plan.width - 2 * plan.well_edge - 2 * self.rule("NW.e")
        return {
            "substrate": TapStrap("substrate", substrate / 1000, kit=self.core.kit),
            "well": TapStrap("well", well / 1000, kit=self.core.kit),
        }

    def draw(self) -> Drawing:
        plan = self.core.plan()
        drawing = Drawing(self.name, self.tech)
        self.place_ties(drawing, plan)
        self.add_well(drawing, plan)
        self.route_supplies(drawing, plan)
        return drawing

    def place_ties(self, drawing: Drawing, plan: CorePlan) -> None:
        ties = self.ties()
        middle = self.height // 2
        margin = up(self.rule("Act.b") // 2, self.tech.grid)
        substrate = ties["substrate"].draw()
        drawing.place(substrate, kdb.Trans(margin, middle))
        drawing.place(substrate, kdb.Trans(plan.width - margin - ties["substrate"].length_nm, middle))
        drawing.place(ties["well"].draw(), kdb.Trans(plan.well_edge + self.rule("NW.e"), middle))

    def add_well(self, drawing: Drawing, plan: CorePlan) -> None:
        """NWell column, and the substrate ties' pSD carried out to both sides.

        Without the pSD out to the sides, the ties of abutting columns leave a
        pSD gap under pSD.b at every column junction.
        """
        drawing.box("NWell", plan.well_edge, 0, plan.mirror_x(plan.well_edge), self.height)
        implant = self.substrate_implant()
        margin = up(self.rule("Act.b") // 2, self.tech.grid)
        inner = margin - self.rule("pSD.c1")
        drawing.box("pSD", 0, implant.bottom, inner, implant.top)
        drawing.box("pSD", plan.width - inner, implant.bottom, plan.width, implant.top)

    def substrate_implant(self) -> kdb.Box:
        """pSD box of a substrate tie, in strap coordinates."""
        tie = self.ties()["substrate"].draw()
        box = tie.region("pSD").bbox()
        return box.moved(0, self.height // 2)

    def route_supplies(self, drawing: Drawing, plan: CorePlan) -> None:
        """Substrate ties up to the VSS rail, the well tie to VDD, lines carried through."""
        rule = self.rule
        middle = self.height // 2
        via = rule("V1.a") // 2
        side = via + rule("V1.c")
        cap = via + rule("V1.c1")
        width = plan.edge + rule("M2.a") // 2
        least = up(-(-rule("M2.d") // width), 2 * self.tech.grid)
        right_edge = plan.mirror_x(plan.edge)

        # Substrate ties: via stacks in the edge columns onto the Metal3 rail
        for x in (plan.edge, right_edge):
            drawing.box("Metal1", x - cap, middle - side, x + cap, middle + side)
            self.core.via1(drawing, x, middle)
            self.core.via2(drawing, x, middle)
        # Edge pads span the strap, so they merge with the pads of the cores above and below
        # A shorter pad would end under M2.b from the next core's VSS pad.
        if self.height < least:
            raise LayoutError(f"{self.name}: strap of {self.height} nm can't hold the edge pads of M2.d")
        drawing.box("Metal2", 0, 0, width, self.height)
        drawing.box("Metal2", plan.width - width, 0, plan.width, self.height)
        drawing.box("Metal3", 0, 0, plan.width, self.height)

        # Well tie up to VDD
        drawing.box("Metal1", plan.centre - cap, middle - side, plan.centre + cap, middle + side)
        self.core.via1(drawing, plan.centre, middle)

        # Bit lines, VDD and the VSS strap carried through the strap row
        half = rule("M2.a") // 2
        for x in (plan.bitline, plan.centre, plan.mirror_x(plan.bitline)):
            drawing.box("Metal2", x - half, 0, x + half, self.height)
        half = rule("M4.a") // 2
        drawing.box("Metal4", plan.edge - half, 0, plan.edge + half, self.height)


@dataclass(frozen=True)
class Bitcell:
    """A signed-off bit cell: the core with one tap strap above it."""

    sizing: CellSizing
    kit: str = "ihp-sg13g2"
    wired: str = ""

    @property
    def name(self) -> str:
        return self.sizing.cell + (f"_{self.wired}" if self.wired else "")

    @property
    def core(self) -> BitcellCore:
        return BitcellCore(self.sizing, self.kit, self.wired)

    @property
    def strap(self) -> BitcellStrap:
        return BitcellStrap(self.core)

    def parts(self) -> list:
        """Every cell drawn for this one, leaves first, each once."""
        strap = self.strap
        parts = {}
        for part in [*self.core.devices().values(), *strap.ties().values(), self.core, strap]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def draw(self) -> Drawing:
        core, strap = self.core, self.strap
        plan = core.plan()
        drawing = Drawing(self.name, core.tech)
        core_drawing = self.core.draw()
        base = self.place_core_and_strap(drawing, core_drawing, plan)
        self.add_ports(drawing, core_drawing, plan, strap.height, base)
        return drawing

    def place_core_and_strap(self, drawing: Drawing, core: Drawing, plan: CorePlan) -> int:
        """Stack core and strap, raised so the drawn box starts at the origin; return the core's base."""
        base = max(0, -core.bbox().bottom)
        drawing.place(core, kdb.Trans(0, base))
        drawing.place(self.strap.draw(), kdb.Trans(0, base + plan.height))
        return base

    def add_ports(self, drawing: Drawing, core: Drawing, plan: CorePlan, strap_height: int, base: int) -> None:
        """Label the core's ports in this top cell.

        Each piece is raised with the core. The strap carries the Metal2 lines
        and the top VSS rail on, so those pieces reach the strap's top.
        """
        top = base + plan.height + strap_height
        for port in core.ports:
            box = port.box.moved(0, base)
            if box.top == base + plan.height:
                box = kdb.Box(box.left, box.bottom, box.right, top)
            drawing.port(port.name, port.layer, box, direction=port.direction, use=port.use)

    def spice(self) -> str:
        return spice_subckt(self.name, PORTS, self.core.spice_devices(), GENERATOR)
