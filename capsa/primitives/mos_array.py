"""MOS finger array."""

from dataclasses import dataclass

from capsa.tech import DEVICES, RuleError, load_kit, nm
from capsa.views import Drawing, microns, spice_subckt

GENERATOR = "capsa.primitives.mos_array"


@dataclass(frozen=True)
class MosArray:
    device: str
    width: float
    length: float
    fingers: int = 1
    shared_diffusion: bool = True
    contact_rows: int = 1
    pad_area: bool = True
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = load_kit(self.kit)
        if self.device not in DEVICES:
            raise RuleError(f"device {self.device!r}: the kit's lv devices are {', '.join(DEVICES)}")
        if self.fingers < 1:
            raise RuleError(f"fingers = {self.fingers}: an array needs at least one gate finger")
        minimum = tech.rule("Act.a")
        if self.width_nm < minimum.value:
            raise RuleError(f"width = {self.width} um is under {minimum.name} ({minimum.text}, {minimum.value / 1000} um)")
        minimum = tech.rule("Gat.a")
        if self.length_nm < minimum.value:
            raise RuleError(f"length = {self.length} um is under {minimum.name} ({minimum.text}, {minimum.value / 1000} um)")
        for name, value in (("width", self.width_nm), ("length", self.length_nm)):
            if value % (2 * tech.grid):
                raise RuleError(f"{name} = {value / 1000} um: a centred finger needs a multiple of 10 nm on the {tech.grid} nm grid")
        if self.contact_rows < 1:
            raise RuleError(f"contact_rows = {self.contact_rows}: each diffusion column needs a contact, or its source or drain is left open")
        if self.contact_rows > self.contact_rows_fitting:
            raise RuleError(
                f"contact_rows = {self.contact_rows}: only {self.contact_rows_fitting} fit in width = {self.width} um "
                "with Cnt.b spacing and Cnt.c enclosure"
            )

    # Sizes in nanometres

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def width_nm(self) -> int:
        return nm(self.width)

    @property
    def length_nm(self) -> int:
        return nm(self.length)

    @property
    def is_pmos(self) -> bool:
        return self.device == "sg13_lv_pmos"

    @property
    def pad(self) -> int:
        """Activ pad around one contact."""
        return self.tech.value("Cnt.a") + 2 * self.tech.value("Cnt.c")

    @property
    def dog_bone(self) -> bool:
        return self.width_nm < self.pad

    @property
    def contact_rows_fitting(self) -> int:
        contact, space, enclosure = (self.tech.value(rule) for rule in ("Cnt.a", "Cnt.b", "Cnt.c"))
        if self.dog_bone:
            return 1
        return max(1, (self.width_nm - 2 * enclosure + space) // (contact + space))

    @property
    def gate_gap(self) -> int:
        """Contact edge to gate edge; a dog-bone pad must also clear the gate by Gat.d."""
        if self.dog_bone:
            return self.tech.value("Gat.d") + self.tech.value("Cnt.c")
        return self.tech.value("Cnt.f")

    @property
    def end_length(self) -> int:
        """Diffusion from the outer Activ edge to the first gate."""
        return self.tech.value("Cnt.c") + self.tech.value("Cnt.a") + self.gate_gap

    @property
    def inner_length(self) -> int:
        """Shared diffusion between two gates."""
        return 2 * self.gate_gap + self.tech.value("Cnt.a")

    @property
    def half_height(self) -> int:
        """Half the Activ extent across the channel."""
        return max(self.width_nm, self.pad) // 2

    @property
    def endcap(self) -> int:
        return self.tech.value("Gat.c")

    @property
    def name(self) -> str:
        kind = "pmos" if self.is_pmos else "nmos"
        shared = "" if self.shared_diffusion else "_split"
        routed = "" if self.pad_area else "_routed"
        return f"mos_{kind}_w{self.width_nm}_l{self.length_nm}_f{self.fingers}_c{self.contact_rows}{shared}{routed}"

    # Positions in the array's own frame

    def gate_left(self, finger: int) -> int:
        """Left edge of gate finger k, counted from 0."""
        if self.shared_diffusion:
            return self.end_length + finger * (self.length_nm + self.inner_length)
        pitch = 2 * self.end_length + self.length_nm + self.tech.value("Act.b")
        return self.end_length + finger * pitch

    def contact_x(self, column: int) -> int:
        """Centre of diffusion column k, counted from 0 at the left."""
        half = self.tech.value("Cnt.a") // 2
        if column == 0:
            return self.tech.value("Cnt.c") + half
        left_gate = self.gate_left(column - 1)
        return left_gate + self.length_nm + self.gate_gap + half

    def contact_columns(self) -> list[int]:
        """Centres of every contact column, one per diffusion region."""
        if self.shared_diffusion:
            return [self.contact_x(column) for column in range(self.fingers + 1)]
        columns = []
        for finger in range(self.fingers):
            gate = self.gate_left(finger)
            half = self.tech.value("Cnt.a") // 2
            columns += [gate - self.gate_gap - half, gate + self.length_nm + self.gate_gap + half]
        return columns

    def contact_ys(self) -> list[int]:
        """Centres of the contacts in one column."""
        contact, space = self.tech.value("Cnt.a"), self.tech.value("Cnt.b")
        pitch = contact + space
        first = -(self.contact_rows - 1) * pitch // 2
        return [first + row * pitch for row in range(self.contact_rows)]

    @property
    def total_length(self) -> int:
        if self.shared_diffusion:
            return 2 * self.end_length + self.fingers * self.length_nm + (self.fingers - 1) * self.inner_length
        return self.gate_left(self.fingers - 1) + self.length_nm + self.end_length

    # Views

    def spice_device(self, name: str, drain: str, gate: str, source: str, bulk: str) -> str:
        total = self.width_nm * self.fingers
        return f"{name} {drain} {gate} {source} {bulk} {self.device} w={microns(total)} l={microns(self.length_nm)} ng={self.fingers}"

    def spice(self) -> str:
        device = self.spice_device("XM", "D", "G", "S", "B")
        return spice_subckt(self.name, ["D", "G", "S", "B"], [device], GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_diffusion(drawing)
        self.place_gates(drawing)
        self.add_contacts(drawing)
        self.add_implant_and_well(drawing)
        return drawing

    def place_diffusion(self, drawing: Drawing) -> None:
        half_width = self.width_nm // 2
        half_pad = self.pad // 2
        if self.shared_diffusion:
            drawing.box("Activ", 0, -half_width, self.total_length, half_width)
        else:
            for finger in range(self.fingers):
                gate = self.gate_left(finger)
                drawing.box("Activ", gate - self.end_length, -half_width, gate + self.length_nm + self.end_length, half_width)
        if self.dog_bone:
            enclosure = self.tech.value("Cnt.c")
            half_contact = self.tech.value("Cnt.a") // 2
            for x in self.contact_columns():
                drawing.box("Activ", x - half_contact - enclosure, -half_pad, x + half_contact + enclosure, half_pad)

    def place_gates(self, drawing: Drawing) -> None:
        reach = self.width_nm // 2 + self.endcap
        for finger in range(self.fingers):
            left = self.gate_left(finger)
            drawing.box("GatPoly", left, -reach, left + self.length_nm, reach)

    def add_contacts(self, drawing: Drawing) -> None:
        """Contacts under Metal1 whose endcaps point along the channel.

        Endcaps along the channel keep the pad no wider than a contact across
        the finger, so a turned array leaves its neighbours room.
        """
        half = self.tech.value("Cnt.a") // 2
        endcap = self.tech.value("M1.c1")
        ys = self.contact_ys()
        reach = self.pad_reach
        for x in self.contact_columns():
            for y in ys:
                drawing.box("Cont", x - half, y - half, x + half, y + half)
            drawing.box("Metal1", x - half - endcap, -reach, x + half + endcap, reach)

    @property
    def pad_reach(self) -> int:
        """Half the height of a column's Metal1 pad, grown across the channel to M1.d with pad_area."""
        ys = self.contact_ys()
        reach = ys[-1] + self.tech.value("Cnt.a") // 2
        if not self.pad_area:
            return reach
        width = self.tech.value("Cnt.a") + 2 * self.tech.value("M1.c1")
        step = 2 * self.tech.grid
        height = -(-self.tech.value("M1.d") // width)
        return max(reach, -(-height // step) * step // 2)

    def add_implant_and_well(self, drawing: Drawing) -> None:
        if not self.is_pmos:
            return
        box = drawing.region("Activ").bbox()
        gate_reach = self.width_nm // 2 + self.tech.value("pSD.i")
        enclosure = self.tech.value("pSD.c")
        reach = max(self.half_height + enclosure, gate_reach)
        drawing.box("pSD", box.left - enclosure, -reach, box.right + enclosure, reach)
        well = self.tech.value("NW.c")
        drawing.box("NWell", box.left - well, box.bottom - well, box.right + well, box.top + well)
