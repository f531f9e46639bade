"""Guard ring."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.tech import RuleError, load_kit, nm
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.primitives.guard_ring"

KINDS = ("substrate", "well")

# Net that each kind of ring ties to
NETS = {"substrate": "VSS", "well": "VDD"}


@dataclass(frozen=True)
class GuardRing:
    kind: str
    inner_width: float
    inner_height: float
    width: float = 0.3
    metal: bool = True
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = load_kit(self.kit)
        if self.kind not in KINDS:
            raise RuleError(f"kind {self.kind!r}: a guard ring is a {' or a '.join(KINDS)} tie")
        for name in ("inner_width", "inner_height", "width"):
            value = nm(getattr(self, name))
            if value % tech.grid:
                raise RuleError(f"{name} = {getattr(self, name)} um is off the {tech.grid} nm grid")
        if self.width_nm < self.pad:
            raise RuleError(
                f"width = {self.width} um is under one contact with Cnt.c enclosure "
                f"({tech.rule('Cnt.c').text}), {self.pad / 1000} um"
            )
        rule, least = self.least_inner
        for name in ("inner_width", "inner_height"):
            if nm(getattr(self, name)) < least:
                raise RuleError(f"{name} = {getattr(self, name)} um leaves a hole under {rule.name} ({rule.text}), least {least / 1000} um")

    # Sizes in nanometres

    @property
    def tech(self):
        return load_kit(self.kit)

    @property
    def width_nm(self) -> int:
        return nm(self.width)

    @property
    def inner_box(self) -> kdb.Box:
        """The clear area inside the ring's Activ, with its lower left corner at the origin."""
        return kdb.Box(0, 0, nm(self.inner_width), nm(self.inner_height))

    @property
    def pad(self) -> int:
        return self.tech.value("Cnt.a") + 2 * self.tech.value("Cnt.c")

    @property
    def least_inner(self) -> tuple:
        """The rule that bounds the hole, and the least inner size it allows.

        A substrate ring's pSD and a well ring's NWell reach into the hole, so
        their own space rules bound it besides the Activ notch.
        """
        tech = self.tech
        if self.kind == "substrate":
            candidates = [(tech.rule("Act.b"), tech.value("Act.b")), (tech.rule("pSD.b"), tech.value("pSD.b") + 2 * tech.value("pSD.c1"))]
        else:
            candidates = [(tech.rule("Act.b"), tech.value("Act.b")), (tech.rule("NW.b"), tech.value("NW.b") + 2 * tech.value("NW.e"))]
        return max(candidates, key=lambda candidate: candidate[1])

    @property
    def net(self) -> str:
        return NETS[self.kind]

    @property
    def name(self) -> str:
        cover = "" if self.metal else "_tab"
        return f"guard_ring_{self.kind}_{nm(self.inner_width)}x{nm(self.inner_height)}_w{self.width_nm}{cover}"

    # Geometry

    def sides(self, grow: int = 0) -> list[kdb.Box]:
        """The four sides of the ring, grown by grow on both edges: bottom, top, left, right."""
        inner = self.inner_box
        outer = inner.enlarged(self.width_nm, self.width_nm)
        return [
            kdb.Box(outer.left - grow, outer.bottom - grow, outer.right + grow, inner.bottom + grow),
            kdb.Box(outer.left - grow, inner.top - grow, outer.right + grow, outer.top + grow),
            kdb.Box(outer.left - grow, inner.bottom + grow, inner.left + grow, inner.top - grow),
            kdb.Box(inner.right - grow, inner.bottom + grow, outer.right + grow, inner.top - grow),
        ]

    def spread(self, low: int, high: int) -> list[int]:
        """Contact centres along one side, at Cnt.b spacing or more and clear of low and high."""
        contact, space = self.tech.value("Cnt.a"), self.tech.value("Cnt.b")
        pitch = contact + space
        count = (high - low - contact) // pitch + 1
        if count < 1:
            return []

        # Centre the row, rounding its slack down to the grid
        slack = high - low - contact - (count - 1) * pitch
        first = low + contact // 2 + slack // 2 // self.tech.grid * self.tech.grid
        return [first + index * pitch for index in range(count)]

    def contact_centres(self) -> list[tuple[int, int]]:
        """Centres of every contact: the full bottom and top sides, then the sides between them."""
        inner = self.inner_box
        enclosure, contact, space = (self.tech.value(rule) for rule in ("Cnt.c", "Cnt.a", "Cnt.b"))
        middle = self.width_nm // 2
        half = contact // 2
        outer = inner.enlarged(self.width_nm, self.width_nm)
        along = self.spread(outer.left + enclosure, outer.right - enclosure)
        bottom, top = inner.bottom - middle, inner.top + middle
        centres = [(x, bottom) for x in along]
        if not self.metal:
            return centres
        centres += [(x, top) for x in along]

        # Keep the side contacts Cnt.b from the corner contacts
        low, high = bottom + half + space, top - half - space
        up = self.spread(low, high)
        centres += [(inner.left - middle, y) for y in up] + [(inner.right + middle, y) for y in up]
        return centres

    # Views

    def spice(self) -> str:
        return spice_subckt(self.name, [self.net], [], GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_diffusion(drawing)
        self.add_contacts(drawing)
        self.add_implant_or_well(drawing)
        self.add_port(drawing)
        return drawing

    def place_diffusion(self, drawing: Drawing) -> None:
        for side in self.sides():
            drawing.box("Activ", side.left, side.bottom, side.right, side.top)

    def add_contacts(self, drawing: Drawing) -> None:
        half = self.tech.value("Cnt.a") // 2
        for x, y in self.contact_centres():
            drawing.box("Cont", x - half, y - half, x + half, y + half)

        # Cover the ring with Metal1, or only its bottom side as a tab
        covered = self.sides() if self.metal else self.sides()[:1]
        for side in covered:
            drawing.box("Metal1", side.left, side.bottom, side.right, side.top)

    def add_implant_or_well(self, drawing: Drawing) -> None:
        if self.kind == "substrate":
            grow, layer = self.tech.value("pSD.c1"), "pSD"
        else:
            grow, layer = self.tech.value("NW.e"), "NWell"
        for side in self.sides(grow):
            drawing.box(layer, side.left, side.bottom, side.right, side.top)

    def add_port(self, drawing: Drawing) -> None:
        drawing.port(self.net, "Metal1", self.sides()[0], label=False)
