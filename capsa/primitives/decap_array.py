"""MOS gate decoupling capacitor array."""

from dataclasses import dataclass, replace
from functools import cached_property

import klayout.db as kdb

from capsa.primitives.mos_array import MosArray
from capsa.primitives.tap_strap import TapStrap
from capsa.tech import DEVICES, RuleError, load_kit, nm
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.primitives.decap_array"

# Layers that the rows and ties draw, copied flat into the one cell
COPIED_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


def up(value: int, step: int) -> int:
    """Round up to a multiple of step."""
    return -(-value // step) * step


@dataclass(frozen=True)
class DecapArray:
    device: str
    unit_width: float
    unit_length: float
    units_x: int
    units_y: int
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = load_kit(self.kit)
        if self.device not in DEVICES:
            raise RuleError(f"device {self.device!r}: a decap array is drawn of the kit's lv devices {', '.join(DEVICES)}")
        for name, value in (("units_x", self.units_x), ("units_y", self.units_y)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RuleError(f"{name} = {value!r}: a decap array needs at least one unit in each direction")
        minimum = tech.rule("Act.a")
        if self.width_nm < minimum.value:
            raise RuleError(
                f"unit_width = {self.unit_width} um is under {minimum.name} ({minimum.text}, {minimum.value / 1000} um)"
            )
        minimum = tech.rule("Gat.a")
        if self.length_nm < minimum.value:
            raise RuleError(
                f"unit_length = {self.unit_length} um is under {minimum.name} ({minimum.text}, {minimum.value / 1000} um)"
            )
        for name, value in (("unit_width", self.width_nm), ("unit_length", self.length_nm)):
            if value % (2 * tech.grid):
                raise RuleError(f"{name} = {value / 1000} um: a centred unit needs a multiple of 10 nm on the {tech.grid} nm grid")

    # Sizes in nanometres

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def width_nm(self) -> int:
        return nm(self.unit_width)

    @property
    def length_nm(self) -> int:
        return nm(self.unit_length)

    @property
    def is_pmos(self) -> bool:
        return self.device == "sg13_lv_pmos"

    @property
    def name(self) -> str:
        kind = "pmos" if self.is_pmos else "nmos"
        return f"decap_{kind}_w{self.width_nm}_l{self.length_nm}_x{self.units_x}_y{self.units_y}"

    @property
    def units(self) -> int:
        return self.units_x * self.units_y

    @property
    def gate_area_um2(self) -> float:
        """Drawn gate area of all units."""
        return self.units * self.width_nm * self.length_nm / 1e6

    # Parts and nets

    @cached_property
    def row(self) -> MosArray:
        """One row of units, with as many contact rows as each diffusion column holds."""
        single = MosArray(
            device=self.device,
            width=self.unit_width,
            length=self.unit_length,
            fingers=self.units_x,
            shared_diffusion=True,
            contact_rows=1,
            kit=self.kit,
        )
        return replace(single, contact_rows=single.contact_rows_fitting)

    @cached_property
    def row_drawing(self) -> Drawing:
        return self.row.draw()

    @cached_property
    def tie(self) -> TapStrap:
        kind = "well" if self.is_pmos else "substrate"
        return TapStrap(kind, self.row.total_length / 1000, kit=self.kit)

    @property
    def gate_net(self) -> str:
        return "VSS" if self.is_pmos else "VDD"

    @property
    def diffusion_net(self) -> str:
        return "VDD" if self.is_pmos else "VSS"

    # Plan across the rows, in nanometres

    @property
    def strap_height(self) -> int:
        """Height of the poly strap under a gate rail, one contact with Cnt.d on both sides."""
        return self.tech.value("Cnt.a") + 2 * self.tech.value("Cnt.d")

    @property
    def rail_height(self) -> int:
        return max(self.strap_height, self.tie.pad)

    @cached_property
    def column_reach(self) -> int:
        """Row centre to the outer edge of the Metal1 over its diffusion columns."""
        return self.row_drawing.region("Metal1").bbox().top

    @cached_property
    def gate_distance(self) -> int:
        """Row centre to the centre of its gate rail and poly strap."""
        row, rule = self.row, self.tech.value
        near_edge = max(
            self.width_nm // 2 + row.endcap,
            row.half_height + rule("Gat.d"),
            row.half_height + rule("Cnt.e") - rule("Cnt.d"),
            self.column_reach + rule("M1.b") - (self.rail_height - self.strap_height) // 2,
        )
        return up(near_edge + self.strap_height // 2, self.tech.grid)

    @cached_property
    def tie_distance(self) -> int:
        """Row centre to the centre of its tie and diffusion rail."""
        row, rule = self.row, self.tech.value
        half_pad = self.tie.pad // 2
        centre = max(
            row.half_height + rule("Act.b") + half_pad,
            self.width_nm // 2 + row.endcap + rule("Gat.d") + half_pad,
        )

        # Keep the tie's pSD off the NMOS gates and diffusion
        if not self.is_pmos:
            tie_implant = self.tie.draw().region("pSD").bbox().top
            centre = max(
                centre,
                self.width_nm // 2 + rule("pSD.j") + tie_implant,
                row.half_height + rule("pSD.d") + tie_implant,
            )

        # Keep the N+ well tie off the PMOS pSD, which two rows may face from both sides
        else:
            row_implant = self.row_drawing.region("pSD").bbox().top
            centre = max(
                centre,
                row_implant + rule("pSD.d1") + half_pad,
                row_implant + rule("Cnt.g1") + rule("Cnt.a") // 2,
                row_implant + up(rule("pSD.b"), 2 * self.tech.grid) // 2,
            )
        return up(centre, self.tech.grid)

    @property
    def row_pitch(self) -> int:
        """Rail centre to rail centre."""
        return self.gate_distance + self.tie_distance

    def rail_y(self, index: int) -> int:
        """Centre of rail k, counted from 0 at the bottom. Even rails are gate rails."""
        return index * self.row_pitch

    def is_gate_rail(self, index: int) -> bool:
        return index % 2 == 0

    def row_transform(self, row: int) -> kdb.Trans:
        """Row r in its own frame, mirrored on odd rows so that neighbours share a rail."""
        if row % 2 == 0:
            return kdb.Trans(0, False, 0, self.rail_y(row) + self.gate_distance)
        return kdb.Trans(0, True, 0, self.rail_y(row) + self.tie_distance)

    @property
    def spine_space(self) -> int:
        return self.tech.value("M1.b")

    @property
    def spine_width(self) -> int:
        return self.rail_height

    def spine_left(self, gate: bool) -> int:
        """Left edge of the spine of the gate net, at the left, or of the diffusion net, at the right."""
        if gate:
            return -self.spine_space - self.spine_width
        return self.row.total_length + self.spine_space

    def rail_span(self, gate: bool) -> tuple[int, int]:
        """Each rail runs from its own spine to a space short of the other net's spine."""
        if gate:
            return self.spine_left(True), self.row.total_length
        return 0, self.spine_left(False) + self.spine_width

    def strap_contact_xs(self) -> list[int]:
        """Centres of the contacts on a poly strap, spread at Cnt.b spacing or more."""
        contact, space, enclosure = (self.tech.value(rule) for rule in ("Cnt.a", "Cnt.b", "Cnt.d"))
        length = self.row.total_length
        count = max(1, (length - 2 * enclosure + space) // (contact + space))
        pitch = contact + space
        first = (length - (count - 1) * pitch) // 2
        first -= first % self.tech.grid
        return [first + index * pitch for index in range(count)]

    # Views

    def spice(self) -> str:
        """One device line per row, ng = units_x, with drain, source and bulk on the diffusion net."""
        diffusion, gate = self.diffusion_net, self.gate_net
        devices = [
            self.row.spice_device(f"XM{row + 1}", diffusion, gate, diffusion, diffusion) for row in range(self.units_y)
        ]
        return spice_subckt(self.name, ["VDD", "VSS"], devices, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_devices(drawing)
        self.connect_poly(drawing)
        self.add_ties(drawing)
        self.route_supplies(drawing)
        self.fill_implant_and_well(drawing)
        return drawing

    def copy_flat(self, drawing: Drawing, part: Drawing, transform: kdb.Trans) -> None:
        """Copy every shape of a part into the one cell.

        A primitive writes a one-cell GDS, so the rows and ties are copied
        rather than placed as child cells.
        """
        for layer in COPIED_LAYERS:
            region = part.region(layer)
            if not region.is_empty():
                drawing.cell.shapes(drawing.layer_index(layer)).insert(region.transformed(transform))

    def row_box(self, drawing: Drawing, layer: str, row: int, left: int, bottom: int, right: int, top: int) -> None:
        """Draw a box given in the frame of row r."""
        box = kdb.Box(left, bottom, right, top).transformed(self.row_transform(row))
        drawing.box(layer, box.left, box.bottom, box.right, box.top)

    def place_devices(self, drawing: Drawing) -> None:
        for row in range(self.units_y):
            self.copy_flat(drawing, self.row_drawing, self.row_transform(row))

    def connect_poly(self, drawing: Drawing) -> None:
        row, half = self.row, self.tech.value("Cnt.a") // 2

        # Run each finger from its endcap to the middle of the strap
        endcap_end = self.width_nm // 2 + row.endcap
        for index in range(self.units_y):
            for finger in range(self.units_x):
                left = row.gate_left(finger)
                self.row_box(drawing, "GatPoly", index, left, -self.gate_distance, left + self.length_nm, -endcap_end)

        # Draw each contacted strap
        half_strap = self.strap_height // 2
        for rail in range(0, self.units_y + 1, 2):
            y = self.rail_y(rail)
            drawing.box("GatPoly", 0, y - half_strap, row.total_length, y + half_strap)
            for x in self.strap_contact_xs():
                drawing.box("Cont", x - half, y - half, x + half, y + half)

    def add_ties(self, drawing: Drawing) -> None:
        part = self.tie.draw()
        for rail in range(1, self.units_y + 1, 2):
            self.copy_flat(drawing, part, kdb.Trans(0, self.rail_y(rail)))

    def route_supplies(self, drawing: Drawing) -> None:
        row, half_rail = self.row, self.rail_height // 2
        column_half = self.tech.value("Cnt.a") // 2 + self.tech.value("M1.c1")

        # Join each diffusion column to its tie rail
        for index in range(self.units_y):
            for x in row.contact_columns():
                self.row_box(drawing, "Metal1", index, x - column_half, -self.column_reach, x + column_half, self.tie_distance)

        # Draw the rails of both nets
        rails = {True: [], False: []}
        for rail in range(self.units_y + 1):
            gate = self.is_gate_rail(rail)
            left, right = self.rail_span(gate)
            y = self.rail_y(rail)
            rails[gate].append(drawing.box("Metal1", left, y - half_rail, right, y + half_rail))

        # Join the rails of each net by its spine
        for gate, boxes in rails.items():
            net = self.gate_net if gate else self.diffusion_net
            use = "POWER" if net == "VDD" else "GROUND"
            if len(boxes) > 1:
                left = self.spine_left(gate)
                boxes = [drawing.box("Metal1", left, boxes[0].bottom, left + self.spine_width, boxes[-1].top), *boxes]
            for box in boxes:
                drawing.port(net, "Metal1", box, use=use, label=False)

    def fill_implant_and_well(self, drawing: Drawing) -> None:
        if not self.is_pmos:
            return

        # Bridge the pSD of two rows that face each other across a poly strap
        # Their implants would otherwise stand closer than pSD.b over the strap.
        implant = self.row_drawing.region("pSD").bbox()
        for rail in range(2, self.units_y, 2):
            y = self.rail_y(rail)
            drawing.box("pSD", implant.left, y - self.gate_distance, implant.right, y + self.gate_distance)

        # Cover rows and ties with one NWell
        well = drawing.region("NWell").bbox()
        drawing.box("NWell", well.left, well.bottom, well.right, well.top)
