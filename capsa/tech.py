"""SG13G2 layer map and rule values.

Every rule value is in nanometres (areas in square nanometres) and carries the
rule name and text of the kit's design rule manual (SG13G2 Layout Rules, the
sections named in each entry). The cell generators read rules only from here.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    text: str


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


@dataclass(frozen=True)
class Kit:
    name: str
    grid: int
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

    def layer(self, name: str) -> Layer:
        if name not in self.layers:
            raise KeyError(f"layer {name!r} is not in the {self.name} layer map")
        return self.layers[name]

    def rule(self, name: str) -> Rule:
        if name not in self.rules:
            raise KeyError(f"rule {name!r} is not in the {self.name} rule table")
        return self.rules[name]

    def value(self, name: str) -> int:
        return self.rule(name).value


class KitError(ValueError):
    """A kit name that this library does not know."""


class RuleError(ValueError):
    """A parameter that breaks a rule of the kit."""


# Layers drawn by Capsa, with GDS numbers from the kit's layer map
SG13G2_LAYERS = {
    layer.name: layer
    for layer in [
        Layer("Activ", 1, 0),
        Layer("GatPoly", 5, 0),
        Layer("GatPoly.pin", 5, 2),
        Layer("Cont", 6, 0),
        Layer("Metal1", 8, 0),
        Layer("Metal1.pin", 8, 2),
        Layer("Metal1.text", 8, 25),
        Layer("pSD", 14, 0),
        Layer("Via1", 19, 0),
        Layer("Metal2", 10, 0),
        Layer("Metal2.pin", 10, 2),
        Layer("Metal2.text", 10, 25),
        Layer("Via2", 29, 0),
        Layer("Metal3", 30, 0),
        Layer("Metal3.pin", 30, 2),
        Layer("Metal3.text", 30, 25),
        Layer("Via3", 49, 0),
        Layer("Metal4", 50, 0),
        Layer("Metal4.pin", 50, 2),
        Layer("Metal4.text", 50, 25),
        Layer("Via4", 66, 0),
        Layer("Metal5", 67, 0),
        Layer("Metal5.pin", 67, 2),
        Layer("Metal5.text", 67, 25),
        Layer("NWell", 31, 0),
            ]
}

# Rules of the lv devices, contacts and the lower metals
SG13G2_RULES = {
    rule.name: rule
    for rule in [
        Rule("NW.a", 620, "5.1 Min. NWell width"),
        Rule("NW.b", 620, "5.1 Min. NWell space or notch (same net)"),
        Rule("NW.c", 310, "5.1 Min. NWell enclosure of P+Activ not inside ThickGateOx"),
        Rule("NW.d", 310, "5.1 Min. NWell space to external N+Activ not inside ThickGateOx"),
        Rule("NW.e", 240, "5.1 Min. NWell enclosure of NWell tie in N+Activ"),
        Rule("NW.f", 240, "5.1 Min. NWell space to substrate tie in P+Activ"),
        Rule("Act.a", 150, "5.5 Min. Activ width"),
        Rule("Act.b", 210, "5.5 Min. Activ space or notch"),
        Rule("Act.c", 230, "5.5 Min. Activ drain/source extension"),
        Rule("Act.d", 122000, "5.5 Min. Activ area (nm2)"),
        Rule("Gat.a", 130, "5.8 Min. GatPoly width"),
        Rule("Gat.b", 180, "5.8 Min. GatPoly space or notch"),
        Rule("Gat.c", 180, "5.8 Min. GatPoly extension over Activ (end cap)"),
        Rule("Gat.d", 70, "5.8 Min. GatPoly space to Activ"),
        Rule("Gat.e", 90000, "5.8 Min. GatPoly area (nm2)"),
        Rule("pSD.a", 310, "5.10 Min. pSD width"),
        Rule("pSD.b", 310, "5.10 Min. pSD space or notch"),
        Rule("pSD.c", 180, "5.10 Min. pSD enclosure of P+Activ in NWell"),
        Rule("pSD.c1", 30, "5.10 Min. pSD enclosure of P+Activ in PWell"),
        Rule("pSD.d", 180, "5.10 Min. pSD space to unrelated N+Activ in PWell"),
        Rule("pSD.d1", 30, "5.10 Min. pSD space to N+Activ in NWell"),
        Rule("pSD.i", 300, "5.10 Min. pSD enclosure of PFET gate not inside ThickGateOx"),
        Rule("pSD.j", 300, "5.10 Min. pSD space to NFET gate not inside ThickGateOx"),
        Rule("Cnt.a", 160, "5.14 Min. and max. Cont width"),
        Rule("Cnt.b", 180, "5.14 Min. Cont space"),
        Rule("Cnt.c", 70, "5.14 Min. Activ enclosure of Cont"),
        Rule("Cnt.d", 70, "5.14 Min. GatPoly enclosure of Cont"),
        Rule("Cnt.e", 140, "5.14 Min. Cont on GatPoly space to Activ"),
        Rule("Cnt.f", 110, "5.14 Min. Cont on Activ space to GatPoly"),
        Rule("Cnt.g1", 90, "5.14 Min. pSD space to Cont on nSD-Activ"),
        Rule("Cnt.g2", 90, "5.14 Min. pSD overlap of Cont on pSD-Activ"),
        Rule("M1.a", 160, "5.16 Min. Metal1 width"),
        Rule("M1.b", 180, "5.16 Min. Metal1 space or notch"),
        Rule("M1.c1", 50, "5.16 Min. Metal1 endcap enclosure of Cont"),
        Rule("M1.d", 90000, "5.16 Min. Metal1 area (nm2)"),
        Rule("M1.e", 220, "5.16 Min. space of Metal1 lines wider than 0.3 um with a parallel run over 1 um"),
        Rule("V1.a", 190, "5.19 Min. and max. Via1 width"),
        Rule("V1.b", 220, "5.19 Min. Via1 space"),
        Rule("V1.c", 10, "5.19 Min. Metal1 enclosure of Via1"),
        Rule("V1.c1", 50, "5.19 Min. Metal1 endcap enclosure of Via1"),
        Rule("M2.a", 200, "5.17 Min. Metal2 width"),
        Rule("M2.b", 210, "5.17 Min. Metal2 space or notch"),
        Rule("M2.c", 5, "5.17 Min. Metal2 enclosure of Via1"),
        Rule("M2.c1", 50, "5.17 Min. Metal2 endcap enclosure of Via1"),
        Rule("M2.d", 144000, "5.17 Min. Metal2 area (nm2)"),
        Rule("M2.e", 240, "5.17 Min. space of Metal2 lines wider than 0.39 um with a parallel run over 1 um"),
        Rule("V2.a", 190, "5.20 Min. and max. Via2 width"),
        Rule("V2.b", 220, "5.20 Min. Via2 space"),
        Rule("V2.c", 5, "5.20 Min. Metal2 enclosure of Via2"),
        Rule("V2.c1", 50, "5.20 Min. Metal2 endcap enclosure of Via2"),
        Rule("M3.a", 200, "5.17 Min. Metal3 width"),
        Rule("M3.b", 210, "5.17 Min. Metal3 space or notch"),
        Rule("M3.c", 5, "5.17 Min. Metal3 enclosure of Via2"),
        Rule("M3.c1", 50, "5.17 Min. Metal3 endcap enclosure of Via2"),
        Rule("M3.d", 144000, "5.17 Min. Metal3 area (nm2)"),
        Rule("M3.e", 240, "5.17 Min. space of Metal3 lines wider than 0.39 um with a parallel run over 1 um"),
        Rule("V3.a", 190, "5.20 Min. and max. Via3 width"),
        Rule("V3.b", 220, "5.20 Min. Via3 space"),
        Rule("M4.a", 200, "5.17 Min. Metal4 width"),
        Rule("M4.b", 210, "5.17 Min. Metal4 space or notch"),
        Rule("M4.c", 5, "5.17 Min. Metal4 enclosure of Via3"),
        Rule("M4.c1", 50, "5.17 Min. Metal4 endcap enclosure of Via3"),
        Rule("M4.e", 240, "5.17 Min. space of Metal4 lines wider than 0.39 um with a parallel run over 1 um"),
        Rule("V3.c", 5, "5.20 Min. Metal3 enclosure of Via3"),
        Rule("V3.c1", 50, "5.20 Min. Metal3 endcap enclosure of Via3"),
        Rule("V4.a", 190, "5.20 Min. and max. Via4 width"),
        Rule("V4.b", 220, "5.20 Min. Via4 space"),
        Rule("V4.c", 5, "5.20 Min. Metal4 enclosure of Via4"),
        Rule("V4.c1", 50, "5.20 Min. Metal4 endcap enclosure of Via4"),
        Rule("M5.a", 200, "5.17 Min. Metal5 width"),
        Rule("M5.b", 210, "5.17 Min. Metal5 space or notch"),
        Rule("M5.c", 5, "5.17 Min. Metal5 enclosure of Via4"),
        Rule("M5.c1", 50, "5.17 Min. Metal5 endcap enclosure of Via4"),
        Rule("M5.e", 240, "5.17 Min. space of Metal5 lines wider than 0.39 um with a parallel run over 1 um"),
        Rule("LU.a", 20000, "7.2 Max. space from P+Activ inside NWell to an NWell tie"),
        Rule("LU.b", 20000, "7.2 Max. space from N+Activ inside PWell to a substrate tie"),
    ]
}

SG13G2 = Kit(name="ihp-sg13g2", grid=5, layers=SG13G2_LAYERS, rules=SG13G2_RULES)

KITS = {SG13G2.name: SG13G2}

# Devices of the kit that the primitives draw
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def load_kit(name: str) -> Kit:
    """Return the kit of this name, or raise KitError."""
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit {name!r} is not known; Capsa draws for {known}")
    return KITS[name]


def on_grid(kit: Kit, value: int) -> bool:
    return value % kit.grid == 0


def nm(value_um: float) -> int:
    """Convert micrometres to integer nanometres."""
    return int(round(value_um * 1000))
