"""Tap strap: a row of contacts on a substrate or well tie.

In its own frame the tie's Activ spans x from 0 to the length and y from -150
to 150 nm, with one row of contacts under a Metal1 strip of the same length, made taller than
the contacts where a short strip would miss the Metal1 area rule. A
substrate tie is P+ (pSD) outside NWell; a well tie is N+ inside an NWell that
it encloses by NW.e.
"""

from dataclasses import dataclass

from capsa.tech import RuleError, load_kit, nm
from capsa.views import Drawing

GENERATOR = "capsa.primitives.tap_strap"

KINDS = ("substrate", "well")


@dataclass(frozen=True)
class TapStrap:
    kind: str
    length: float
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = load_kit(self.kit)
        if self.kind not in KINDS:
            raise RuleError(f"kind {self.kind!r}: a tap strap is a {' or a '.join(KINDS)} tie")
        area = tech.rule("Act.d")
        if self.length_nm * self.pad < area.value:
            raise RuleError(f"length = {self.length} um is under {area.name} ({area.text}) for a {self.pad} nm tie")
        if self.length_nm % tech.grid:
            raise RuleError(f"length = {self.length} um is off the {tech.grid} nm grid")

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def length_nm(self) -> int:
        return nm(self.length)

    @property
    def pad(self) -> int:
        return self.tech.value("Cnt.a") + 2 * self.tech.value("Cnt.c")

    @property
    def name(self) -> str:
        return f"tap_{self.kind}_l{self.length_nm}"

    @property
    def metal_half_height(self) -> int:
        """Half the Metal1 strip height: the contact width, or more for M1.d."""
        step = 2 * self.tech.grid
        height = max(self.tech.value("Cnt.a"), -(-self.tech.value("M1.d") // self.length_nm))
        return -(-height // step) * step // 2

    def contact_xs(self) -> list[int]:
        """Centres of the contacts, spread evenly at Cnt.b spacing or more."""
        contact, space, enclosure = (self.tech.value(rule) for rule in ("Cnt.a", "Cnt.b", "Cnt.c"))
        count = max(1, (self.length_nm - 2 * enclosure + space) // (contact + space))
        pitch = contact + space
        first = (self.length_nm - (count - 1) * pitch) // 2
        first -= first % self.tech.grid
        return [first + index * pitch for index in range(count)]

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_diffusion(drawing)
        self.add_contacts(drawing)
        self.add_implant_and_well(drawing)
        return drawing

    def place_diffusion(self, drawing: Drawing) -> None:
        half = self.pad // 2
        drawing.box("Activ", 0, -half, self.length_nm, half)

    def add_contacts(self, drawing: Drawing) -> None:
        half = self.tech.value("Cnt.a") // 2
        for x in self.contact_xs():
            drawing.box("Cont", x - half, -half, x + half, half)
        drawing.box("Metal1", 0, -self.metal_half_height, self.length_nm, self.metal_half_height)

    def add_implant_and_well(self, drawing: Drawing) -> None:
        half = self.pad // 2
        if self.kind == "substrate":
            enclosure = self.tech.value("pSD.c1")
            reach = max(half + enclosure, self.tech.value("pSD.a") // 2)
            drawing.box("pSD", -enclosure, -reach, self.length_nm + enclosure, reach)
        else:
            enclosure = self.tech.value("NW.e")
            drawing.box("NWell", -enclosure, -half - enclosure, self.length_nm + enclosure, half + enclosure)
