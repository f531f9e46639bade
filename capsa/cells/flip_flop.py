"""Master-slave flip-flop."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.primitives import MosArray
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.flip_flop"

# Port order of the cell
PORTS = ["D", "CLK", "Q", "QB", "VDD", "VSS"]


@dataclass(frozen=True)
class Stage:
    """One row pair: an optional inverter, then a clocked inverter, with the nets of each channel level.

    The inverter is (output, input). The clocked inverter is (output, data,
    PMOS clock, NMOS clock), drawn as supply, data gate, middle node, clock
    gate, output. Levels run from the NMOS row towards the PMOS row, so the
    NMOS clock is contacted on the first level and the PMOS clock on the last.
    """

    inverter: tuple[str, str] | None
    clocked: tuple[str, str, str, str]
    levels: tuple[tuple[str, ...], ...]
    flipped: bool


# Stages from the bottom rail up: the clock inverter and the master's input,
# the master's inverter and feedback, the slave's input and inverter, and the
# slave's feedback
STAGES = (
    Stage(("CLKB", "CLK"), ("X", "D", "CLK", "CLKB"), (("CLKB",), ("D",), ("CLK",)), flipped=False),
    Stage(("Y", "X"), ("X", "Y", "CLKB", "CLK"), (("CLK", "Y"), ("X",), ("CLKB",)), flipped=True),
    Stage(("Q", "QB"), ("QB", "Y", "CLKB", "CLK"), (("CLK", "Y"), ("QB",), ("CLKB",)), flipped=False),
    Stage(None, ("QB", "Q", "CLK", "CLKB"), (("CLKB",), ("CLK", "Q")), flipped=True),
)

# Metal3 columns that carry a net from stage to stage, by diffusion column
# (0 to 4) or "clock" for the column right of the rows, with the stages they
# serve
RISERS = {
    "CLK": ("clock", (0, 1, 2, 3)),
    "CLKB": (1, (0, 1, 2, 3)),
    "Y": (2, (1, 2)),
    "Q": (0, (3,)),
}

# Outputs that leave through the top edge
OUTPUTS = ("Q", "QB")


@dataclass(frozen=True)
class FlipFlop:
    """A static master-slave flip-flop of clocked inverters that captures D at the rising CLK edge.

    With master_output, the master's output Y also leaves at the top edge.
    """

    frame: ColumnFrame
    nmos_width: float = 0.5
    pmos_width: float = 0.5
    length: float = 0.13
    master_output: bool = False
    label: bool = True
    name: str = "flip_flop"

    def __post_init__(self):
        for name, value in (("nmos_width", self.nmos_width), ("pmos_width", self.pmos_width)):
            device = self.inverter("sg13_lv_nmos" if name == "nmos_width" else "sg13_lv_pmos")
            if device.dog_bone:
                raise RuleError(f"{name} = {value} um: the rows share their columns, so a device needs the contact pad's width")
        if self.clock_x + self.rule("M3.a") // 2 + self.rule("M3.b") // 2 > self.width:
            raise RuleError(f"{self.name}: the rows and the clock column are wider than the {self.width} nm frame")

    @property
    def tech(self):
        return self.frame.tech

    @property
    def ports(self) -> list[str]:
        return PORTS[:4] + (["Y"] if self.master_output else []) + PORTS[4:]

    @property
    def top_outputs(self) -> tuple[str, ...]:
        """Nets that leave through the top edge."""
        return OUTPUTS + (("Y",) if self.master_output else ())

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def width(self) -> int:
        return self.frame.width

    # Devices

    def inverter(self, device: str) -> MosArray:
        width = self.nmos_width if device == "sg13_lv_nmos" else self.pmos_width
        return MosArray(device, width, self.length, 1, kit=self.frame.core.kit)

    def clocked(self, device: str) -> MosArray:
        width = self.nmos_width if device == "sg13_lv_nmos" else self.pmos_width
        return MosArray(device, width, self.length, 2, kit=self.frame.core.kit)

    # Plan in nanometres

    @property
    def row_left(self) -> int:
        """Left edge of the rows, with the PMOS well inside the cell."""
        return self.rule("NW.c")

    @property
    def clocked_left(self) -> int:
        return self.row_left + self.inverter("sg13_lv_nmos").total_length + self.rule("Act.b")

    def column_x(self, index: int) -> int:
        """Centre of diffusion column 0 to 4: the inverter's two, then the clocked inverter's three."""
        if index < 2:
            return self.row_left + self.inverter("sg13_lv_nmos").contact_columns()[index]
        return self.clocked_left + self.clocked("sg13_lv_nmos").contact_columns()[index - 2]

    def gate_x(self, index: int) -> int:
        """Centre of gate 0 (inverter), 2 (data) or 3 (clock)."""
        length = self.inverter("sg13_lv_nmos").length_nm
        if index == 0:
            return self.row_left + self.inverter("sg13_lv_nmos").gate_left(0) + length // 2
        return self.clocked_left + self.clocked("sg13_lv_nmos").gate_left(index - 2) + length // 2

    @property
    def clock_x(self) -> int:
        """The CLK riser, one Metal3 pitch right of the last column."""
        return self.column_x(4) + self.rule("M3.a") + self.rule("M3.b")

    def riser_x(self, net: str) -> int:
        column = RISERS[net][0]
        return self.clock_x if column == "clock" else self.column_x(column)

    def output_x(self, net: str) -> int:
        """Q leaves on its riser, QB on the column of the slave's clocked inverters."""
        return self.riser_x(net) if net in RISERS else self.column_x(4)

    @property
    def data_x(self) -> int:
        """D rises on Metal3 straight under the first stage's data gate."""
        return self.gate_x(2)

    # Vertical plan

    @property
    def pad_height(self) -> int:
        """Metal1 pad over a gate contact and its Via1, tall enough for M1.d."""
        width = self.rule("Cnt.a") + 2 * self.rule("M1.c1")
        return up(-(-self.rule("M1.d") // width), 2 * self.tech.grid)

    @property
    def level_offset(self) -> int:
        """Row centre to the nearest level of the flip-flop's own rows."""
        return self.offset_from(self.inverter("sg13_lv_nmos"), self.inverter("sg13_lv_pmos"))

    def offset_from(self, *rows: MosArray) -> int:
        """Row centre to the nearest level, Cnt.e clear of each row's Activ and the pad M1.b clear of its pads."""
        offsets = []
        for row in rows:
            offsets.append(row.width_nm // 2 + self.rule("Cnt.e") + self.rule("Cnt.a") // 2)
            offsets.append(row.pad_reach + self.rule("M1.b") + self.pad_height // 2)
        return up(max(offsets), 2 * self.tech.grid)

    @property
    def level_pitch(self) -> int:
        return self.rule("M2.a") + self.rule("M2.b")

    def channel(self, stage: Stage) -> int:
        """Row centre to row centre across a stage's channel."""
        split = max(self.pad_height + self.rule("M1.b"), self.rule("Cnt.a") + 2 * self.rule("Cnt.d") + self.rule("Gat.b"))
        span = max((len(stage.levels) - 1) * self.level_pitch, split)
        return 2 * self.level_offset + up(span, 2 * self.tech.grid)

    def level_spacing(self, stage: Stage) -> int:
        return (self.channel(stage) - 2 * self.level_offset) // max(1, len(stage.levels) - 1)

    def tie_distance(self, kind: str) -> int:
        """Row centre to the centre of a rail's tie, clear of the row's Activ, gates, implant and pads."""
        tie = self.frame.tie(kind)
        if kind == "substrate":
            row = self.inverter("sg13_lv_nmos")
            reach = tie.draw().region("pSD").bbox().top
            return up(max(
                row.half_height + self.rule("Act.b") + tie.pad // 2,
                row.half_height + self.rule("pSD.d") + reach,
                row.width_nm // 2 + self.rule("pSD.j") + reach,
                row.width_nm // 2 + row.endcap + self.rule("Gat.d") + tie.pad // 2,
                row.pad_reach + self.rule("M1.b") + self.frame.rail(kind) // 2,
            ), 2 * self.tech.grid)
        row = self.inverter("sg13_lv_pmos")
        implant = row.draw().region("pSD").bbox().top
        return up(max(
            row.half_height + self.rule("Act.b") + tie.pad // 2,
            implant + self.rule("pSD.d") + tie.pad // 2,
            row.width_nm // 2 + row.endcap + self.rule("Gat.d") + tie.pad // 2,
            row.pad_reach + self.rule("M1.b") + self.frame.rail(kind) // 2,
        ), 2 * self.tech.grid)

    def plan(self) -> dict:
        """Rail centres and row centres from the bottom edge up.

        Stages alternate so that neighbours share a rail: VSS at the bottom,
        then VDD, VSS, VDD and VSS at the top.
        """
        rails = [self.frame.rail("substrate") // 2]
        rows = []
        for stage in STAGES:
            below = self.tie_distance("well" if stage.flipped else "substrate")
            first = rails[-1] + below
            second = first + self.channel(stage)
            nmos, pmos = (second, first) if stage.flipped else (first, second)
            rows.append({"nmos": nmos, "pmos": pmos})
            rails.append(second + self.tie_distance("substrate" if stage.flipped else "well"))
        return {"rails": rails, "rows": rows}

    @property
    def height(self) -> int:
        return self.plan()["rails"][-1] + self.frame.rail("substrate") // 2

    def level_y(self, index: int, stage_index: int) -> int:
        stage = STAGES[stage_index]
        rows = self.plan()["rows"][stage_index]
        step = self.level_offset + index * self.level_spacing(stage)
        return rows["nmos"] - step if stage.flipped else rows["nmos"] + step

    # Views

    def parts(self) -> list:
        parts = []
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            parts += [self.inverter(device), self.clocked(device)]
        parts += [self.frame.tie("substrate"), self.frame.tie("well")]
        return parts

    def spice(self) -> str:
        devices = []
        for index, stage in enumerate(STAGES, start=1):
            for device, supply, prefix in (("sg13_lv_pmos", "VDD", "P"), ("sg13_lv_nmos", "VSS", "N")):
                single = self.inverter(device)
                if stage.inverter:
                    output, source = stage.inverter
                    devices.append(single.spice_device(f"X{prefix}{index}I", output, source, supply, supply))
                output, data, pmos_clock, nmos_clock = stage.clocked
                clock = pmos_clock if prefix == "P" else nmos_clock
                middle = f"{prefix}{index}M"
                devices.append(single.spice_device(f"X{prefix}{index}D", middle, data, supply, supply))
                devices.append(single.spice_device(f"X{prefix}{index}C", output, clock, middle, supply))
        return spice_subckt(self.name, self.ports, devices, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        rails = self.route_supplies(drawing)
        self.place_devices(drawing)
        self.connect_poly(drawing)
        self.connect_outputs(drawing)
        self.route_levels(drawing)
        self.route_risers(drawing)
        self.add_wells(drawing)
        self.join_supply(drawing)
        self.add_ports(drawing, rails)
        return drawing

    def route_supplies(self, drawing: Drawing) -> list:
        """Draw the five rails and run each supply column to its rail."""
        plan = self.plan()
        rails = []
        for index, centre in enumerate(plan["rails"]):
            kind = "substrate" if index % 2 == 0 else "well"
            rails.append((kind, self.frame.supply_rail(drawing, kind, centre - self.frame.rail(kind) // 2)))
        half = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        for index, stage in enumerate(STAGES):
            rows = plan["rows"][index]
            below, above = plan["rails"][index], plan["rails"][index + 1]
            for device, y in (("nmos", rows["nmos"]), ("pmos", rows["pmos"])):
                rail = below if y < (below + above) // 2 else above
                columns = [1, 2] if stage.inverter else [2]
                for column in columns:
                    x = self.column_x(column)
                    drawing.box("Metal1", x - half, y, x + half, rail)
        return rails

    def place_devices(self, drawing: Drawing) -> None:
        for index, stage in enumerate(STAGES):
            rows = self.plan()["rows"][index]
            for device, y in (("sg13_lv_nmos", rows["nmos"]), ("sg13_lv_pmos", rows["pmos"])):
                if stage.inverter:
                    drawing.place(self.inverter(device).draw(), kdb.Trans(self.row_left, y))
                drawing.place(self.clocked(device).draw(), kdb.Trans(self.clocked_left, y))

    def gate_contact(self, drawing: Drawing, x: int, y: int) -> None:
        """A contacted poly pad with a Metal1 pad tall enough to take a Via1."""
        contact, enclosure = self.rule("Cnt.a"), self.rule("Cnt.d")
        half = contact // 2 + enclosure
        drawing.box("GatPoly", x - half, y - half, x + half, y + half)
        drawing.box("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        width = contact // 2 + self.rule("M1.c1")
        drawing.box("Metal1", x - width, y - self.pad_height // 2, x + width, y + self.pad_height // 2)
        self.via(drawing, "Via1", x, y)

    def via(self, drawing: Drawing, layer: str, x: int, y: int) -> None:
        half = self.rule("V1.a" if layer == "Via1" else "V2.a") // 2
        drawing.box(layer, x - half, y - half, x + half, y + half)

    def level_of(self, stage: Stage, net: str) -> int:
        for index, nets in enumerate(stage.levels):
            if net in nets:
                return index
        raise RuleError(f"{self.name}: net {net} has no level in its stage")

    def connect_poly(self, drawing: Drawing) -> None:
        """Join shared gates across the channel and contact every gate on its net's level."""
        plan = self.plan()
        length = self.inverter("sg13_lv_nmos").length_nm
        for index, stage in enumerate(STAGES):
            rows = plan["rows"][index]
            low, high = sorted((rows["nmos"], rows["pmos"]))
            shared = [(2, stage.clocked[1])] + ([(0, stage.inverter[1])] if stage.inverter else [])
            for gate, net in shared:
                x = self.gate_x(gate)
                drawing.box("GatPoly", x - length // 2, low, x + length // 2, high)
                self.gate_contact(drawing, x, self.level_y(self.level_of(stage, net), index))
            x = self.gate_x(3)
            _, _, pmos_clock, nmos_clock = stage.clocked
            last = len(stage.levels) - 1
            if nmos_clock not in stage.levels[0] or pmos_clock not in stage.levels[last]:
                raise RuleError(f"{self.name}: a split clock gate needs its NMOS net first and its PMOS net last")
            for row, level in ((rows["nmos"], 0), (rows["pmos"], last)):
                y = self.level_y(level, index)
                drawing.box("GatPoly", x - length // 2, row, x + length // 2, y)
                self.gate_contact(drawing, x, y)

    def stack(self, drawing: Drawing, x: int, y: int) -> None:
        """Via1, a Metal2 pad of M2.d area and Via2 on a column pad, under a Metal3 riser."""
        self.via(drawing, "Via1", x, y)
        side = up(int(self.rule("M2.d") ** 0.5) + 1, 2 * self.tech.grid)
        drawing.box("Metal2", x - side // 2, y - side // 2, x + side // 2, y + side // 2)
        self.via(drawing, "Via2", x, y)

    def outputs(self, stage: Stage) -> list:
        """(net, column) of each output in a stage."""
        outputs = [(stage.clocked[0], 4)]
        if stage.inverter:
            outputs.insert(0, (stage.inverter[0], 0))
        return outputs

    def connect_outputs(self, drawing: Drawing) -> None:
        """Stack vias on each output column's NMOS and PMOS pads; the risers join them."""
        for index, stage in enumerate(STAGES):
            rows = self.plan()["rows"][index]
            for _, column in self.outputs(stage):
                for y in (rows["nmos"], rows["pmos"]):
                    self.stack(drawing, self.column_x(column), y)

    def riser_points(self) -> dict:
        """Every (net, x) riser with the heights it must reach."""
        points: dict = {}
        plan = self.plan()
        for index, stage in enumerate(STAGES):
            rows = plan["rows"][index]
            for net, column in self.outputs(stage):
                points.setdefault((net, self.column_x(column)), []).extend([rows["nmos"], rows["pmos"]])
            for level, nets in enumerate(stage.levels):
                for net in nets:
                    for x in self.level_xs(index, net)[1]:
                        points.setdefault((net, x), []).append(self.level_y(level, index))
        points[("D", self.data_x)].append(self.data_entry)
        for net in self.top_outputs:
            points[(net, self.output_x(net))].append(self.height)
        points[("CLK", self.clock_x)].append(0)
        return points

    def level_xs(self, stage_index: int, net: str) -> tuple[list, list]:
        """Gate contacts (Via1) and riser crossings (Via2) of a net on its level."""
        stage = STAGES[stage_index]
        contacts = []
        if stage.inverter and stage.inverter[1] == net:
            contacts.append(self.gate_x(0))
        if stage.clocked[1] == net:
            contacts.append(self.gate_x(2))
        level = self.level_of(stage, net)
        _, _, pmos_clock, nmos_clock = stage.clocked
        if (level == 0 and nmos_clock == net) or (level == len(stage.levels) - 1 and pmos_clock == net):
            contacts.append(self.gate_x(3))
        risers = [self.column_x(column) for output, column in self.outputs(stage) if output == net]
        if net in RISERS and stage_index in RISERS[net][1]:
            risers.append(self.riser_x(net))
        if net == "D":
            risers.append(self.data_x)
        return contacts, risers

    @property
    def data_entry(self) -> int:
        """Height where D steps from its Metal2 lead up to Metal3, M2.b under the first level's run.

        The band below the lowest Metal3 of D holds no Metal3 but the CLK
        riser, so that a cell below can run a CLK line through it.
        """
        level = self.level_y(0, 0) - self.rule("M2.a") // 2 - self.rule("M2.b")
        return level - self.rule("V2.a") // 2 - self.rule("V2.c1")

    @property
    def clock_band(self) -> int:
        """Top of the band along the bottom edge that is free for a CLK line on Metal3."""
        return self.data_entry - self.rule("V2.a") // 2 - self.rule("M3.c1") - self.rule("M3.b")

    def route_levels(self, drawing: Drawing) -> None:
        """Run each net's Metal2 along its level between its contacts and risers.

        A run shorter than M2.d allows grows towards the side with more room.
        At the clock riser the run ends V2.c past the via, with its endcaps
        above and below, so that a mirrored neighbour's run stays M2.b away.
        """
        endcap = self.rule("V1.a") // 2 + self.rule("M2.c1")
        half = self.rule("M2.a") // 2
        least = up(-(-self.rule("M2.d") // self.rule("M2.a")), 2 * self.tech.grid)
        edge = self.rule("M2.b") // 2
        for index, stage in enumerate(STAGES):
            for level, nets in enumerate(stage.levels):
                y = self.level_y(level, index)
                spans = []
                for net in nets:
                    contacts, risers = self.level_xs(index, net)
                    xs = contacts + risers
                    if not xs:
                        raise RuleError(f"{self.name}: net {net} has nothing to join on its level")
                    for x in risers:
                        self.via(drawing, "Via2", x, y)
                    right = max(xs) + endcap
                    if max(xs) == self.clock_x:
                        right = self.clock_x + self.rule("V2.a") // 2 + self.rule("V2.c")
                        drawing.box("Metal2", self.clock_x - half, y - endcap, right, y + endcap)
                    spans.append([min(xs) - endcap, right])
                for span in spans:
                    short = least - (span[1] - span[0])
                    if short > 0:
                        room_left = min([span[0] - other[1] for other in spans if other[1] <= span[0]] + [span[0] - edge])
                        room_right = min([other[0] - span[1] for other in spans if other[0] >= span[1]] + [self.width - edge - span[1]])
                        if room_right >= room_left:
                            span[1] += short
                        else:
                            span[0] -= short
                    drawing.box("Metal2", span[0], y - half, span[1], y + half)

    def route_risers(self, drawing: Drawing) -> None:
        """Draw each Metal3 riser over the heights it joins, and D's Metal2 lead from the bottom edge."""
        half = self.rule("M3.a") // 2
        endcap = self.rule("V2.a") // 2 + self.rule("M3.c1")
        for (net, x), ys in self.riser_points().items():
            bottom = min(ys) if min(ys) == 0 else min(ys) - endcap
            top = max(ys) if max(ys) == self.height else max(ys) + endcap
            drawing.box("Metal3", x - half, bottom, x + half, top)
        half = self.rule("M2.a") // 2
        lead = self.data_entry + self.rule("V2.a") // 2 + self.rule("V2.c1")
        drawing.box("Metal2", self.data_x - half, 0, self.data_x + half, lead)
        self.via(drawing, "Via2", self.data_x, self.data_entry)

    def join_supply(self, drawing: Drawing) -> None:
        """Strap the two VDD rails together on Metal3 over the free middle-node column."""
        rails = self.plan()["rails"]
        x, half = self.column_x(3), self.rule("M3.a") // 2
        endcap = self.rule("V2.a") // 2 + self.rule("M3.c1")
        for y in (rails[1], rails[3]):
            self.stack(drawing, x, y)
        drawing.box("Metal3", x - half, rails[1] - endcap, x + half, rails[3] + endcap)

    def add_wells(self, drawing: Drawing) -> None:
        """Widen each PMOS row's well to the full width, from its rail to NW.c past the channel-side Activ.

        Each row's pSD is carried to the left edge too, since the rows start
        NW.c from that edge and leave the implant closer to it than half of
        pSD.b. Two cells that meet at their left edges then share one implant.
        """
        plan = self.plan()
        row = self.inverter("sg13_lv_pmos")
        implant = row.draw().region("pSD").bbox()
        for index, stage in enumerate(STAGES):
            y = plan["rows"][index]["pmos"]
            rail = plan["rails"][index] if stage.flipped else plan["rails"][index + 1]
            edge = y + row.half_height + self.rule("NW.c") if stage.flipped else y - row.half_height - self.rule("NW.c")
            drawing.box("NWell", 0, rail, self.width, edge)

            # Carry the implant to the left edge
            placed = implant.moved(self.row_left, y)
            drawing.box("pSD", 0, placed.bottom, placed.right, placed.top)

    def add_ports(self, drawing: Drawing, rails: list) -> None:
        half3, half2 = self.rule("M3.a") // 2, self.rule("M2.a") // 2
        drawing.port("D", "Metal2", kdb.Box(self.data_x - half2, 0, self.data_x + half2, self.data_entry), direction="INPUT", label=self.label)
        drawing.port("CLK", "Metal3", kdb.Box(self.clock_x - half3, 0, self.clock_x + half3, self.plan()["rows"][0]["nmos"]), direction="INPUT", label=self.label)
        top = self.plan()["rows"][-1]["nmos"]
        for net in self.top_outputs:
            x = self.output_x(net)
            drawing.port(net, "Metal3", kdb.Box(x - half3, top, x + half3, self.height), direction="OUTPUT", label=self.label)
        for kind, rail in rails:
            drawing.port("VSS" if kind == "substrate" else "VDD", "Metal1", rail, use="GROUND" if kind == "substrate" else "POWER", label=self.label)
