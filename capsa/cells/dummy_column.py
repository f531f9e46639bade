"""Dummy column periphery."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.array import MIRROR
from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.cells.flip_flop import STAGES, FlipFlop
from capsa.cells.precharge import Precharge
from capsa.primitives import MosArray
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.dummy_column"

# Port order of the cell
PORTS = ["DB", "D", "TIMING_BL", "TIMING", "PCHB", "TRIGGER", "VDD", "VSS"]

# Columns of the cell: the reference column, the timing column, mirrored, and one spare
COLUMNS = 3


@dataclass(frozen=True)
class DummyColumn:
    """The periphery under the dummy column's reference and timing columns, in its slot of the tile.

    The reference column's BL is DB and its BLB is D. Both run down from the
    top edge and leave at the left edge on Metal3 at the heights of the
    sense amplifiers' reference lines. The timing column's BLB is the timing
    line, which drives only the threshold inverter at the foot of the
    column, whose output TRIGGER leaves at the bottom edge for the control
    cell. Both columns have the data columns' precharge-equaliser.
    """

    frame: ColumnFrame
    height: int
    d_heights: tuple[int, ...]
    db_heights: tuple[int, ...]
    nmos_width: float = 0.5
    pmos_width: float = 1.0
    length: float = 0.13
    label: bool = True
    name: str = "dummy_column"

    def __post_init__(self):
        if max(self.d_heights + self.db_heights) > self.plan()["precharge"]:
            raise RuleError(f"{self.name}: a reference line lies above the foot of the precharge-equalisers")

    @property
    def tech(self):
        return self.frame.tech

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    # Devices

    @property
    def precharge(self) -> Precharge:
        return Precharge(self.frame, label=False, name=f"{self.name}_precharge")

    def inverter(self, device: str) -> MosArray:
        width = self.nmos_width if device == "sg13_lv_nmos" else self.pmos_width
        return MosArray(device, width, self.length, 1, kit=self.frame.core.kit)

    @property
    def style(self) -> FlipFlop:
        """The flip-flop at the inverter's sizes, whose rail distances and contact helpers the inverter shares."""
        return FlipFlop(self.frame, self.nmos_width, self.pmos_width, self.length, label=False)

    # Plan

    @property
    def width(self) -> int:
        return COLUMNS * self.frame.width

    def line_x(self, column: int, line: str) -> int:
        """A bit line's centre in the reference column, or in the mirrored timing column."""
        x = self.frame.bitline if line == "BL" else self.frame.bitline_bar
        return self.frame.width * (column + 1) - x if column % 2 else x

    @property
    def inverter_x(self) -> int:
        """Left edge of the inverter's rows, right of the timing line's drop, in the spare column."""
        return 2 * self.frame.width + self.frame.margin + self.rule("NW.c")

    def plan(self) -> dict:
        """Heights from the bottom edge up: the inverter's VSS rail, its rows and the precharge-equalisers."""
        style, rule = self.style, self.rule
        plan = {"precharge": self.height - self.precharge.height}
        rail = plan["precharge"] + self.frame.rail("well") // 2
        plan["pmos"] = rail - style.tie_distance("well")
        plan["nmos"] = plan["pmos"] - style.channel(STAGES[0])
        plan["gate"] = (plan["pmos"] + plan["nmos"]) // 2
        plan["rail_vss"] = plan["nmos"] - style.tie_distance("substrate") - self.frame.rail("substrate") // 2
        plan["output"] = up(self.frame.margin + rule("M3.a") // 2, 2 * self.tech.grid)
        return plan

    # Views

    def parts(self) -> list:
        parts = {}
        for part in [*self.precharge.parts(), self.precharge, self.inverter("sg13_lv_pmos"), self.inverter("sg13_lv_nmos"), self.frame.tie("well", 1), self.frame.tie("substrate", 1)]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def spice(self) -> str:
        precharge = self.precharge
        devices = [
            f"XPRECHARGE0 DB D PCHB VDD {precharge.name}",
            f"XPRECHARGE1 TIMING_BL TIMING PCHB VDD {precharge.name}",
            self.inverter("sg13_lv_pmos").spice_device("XTHRESHOLDP", "TRIGGER", "TIMING", "VDD", "VDD"),
            self.inverter("sg13_lv_nmos").spice_device("XTHRESHOLDN", "TRIGGER", "TIMING", "VSS", "VSS"),
        ]
        return precharge.spice() + spice_subckt(self.name, PORTS, devices, GENERATOR)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        plan = self.plan()
        self.place_precharge(drawing, plan)
        rail = self.route_supplies(drawing, plan)
        self.place_inverter(drawing, plan)
        self.connect_inverter(drawing, plan)
        lines = self.route_reference_lines(drawing, plan)
        self.add_ports(drawing, plan, rail, lines)
        return drawing

    def place_precharge(self, drawing: Drawing, plan: dict) -> None:
        """Place the two precharge-equalisers at the top edge, the timing column's mirrored."""
        cell = self.precharge.draw()
        drawing.place(cell, kdb.Trans(0, plan["precharge"]))
        drawing.place(cell, kdb.Trans(kdb.Vector(2 * self.frame.width, plan["precharge"])) * MIRROR)

    def route_supplies(self, drawing: Drawing, plan: dict) -> kdb.Box:
        """Carry the VDD rail across the spare column and draw the inverter's VSS rail; return the VSS rail."""
        left = 2 * self.frame.width
        self.frame.supply_rail(drawing, "well", plan["precharge"], start=left)
        vss = self.frame.supply_rail(drawing, "substrate", plan["rail_vss"] - self.frame.rail("substrate") // 2, start=left)
        well_bottom = plan["pmos"] - self.inverter("sg13_lv_pmos").half_height - self.rule("NW.c")
        drawing.box("NWell", left, well_bottom, left + self.frame.width, plan["precharge"] + self.frame.rail("well"))
        return vss

    def place_inverter(self, drawing: Drawing, plan: dict) -> None:
        for device in ("sg13_lv_pmos", "sg13_lv_nmos"):
            drawing.place(self.inverter(device).draw(), kdb.Trans(self.inverter_x, plan["pmos" if device == "sg13_lv_pmos" else "nmos"]))

    def connect_inverter(self, drawing: Drawing, plan: dict) -> None:
        """Share the gate, take the timing line to it, join the drains and run TRIGGER down to the bottom edge."""
        style, rule = self.style, self.rule
        device = self.inverter("sg13_lv_nmos")
        gate = self.inverter_x + device.gate_left(0) + device.length_nm // 2
        source, drain = (self.inverter_x + x for x in device.contact_columns())
        strip = rule("Cnt.a") // 2 + rule("M1.c1")
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        endcap = rule("V1.a") // 2 + rule("M2.c1")

        # Share the gate and contact it between the rows
        drawing.box("GatPoly", gate - device.length_nm // 2, plan["nmos"], gate + device.length_nm // 2, plan["pmos"])
        style.gate_contact(drawing, gate, plan["gate"])

        # Drop the timing line to the gate on Metal2
        line = self.line_x(1, "BLB")
        drawing.box("Metal2", line - half2, plan["gate"] - half2, line + half2, plan["precharge"])
        drawing.box("Metal2", line - half2, plan["gate"] - half2, gate + endcap, plan["gate"] + half2)

        # Run the sources to their rails
        drawing.box("Metal1", source - strip, plan["pmos"], source + strip, plan["precharge"] + self.frame.rail("well") // 2)
        drawing.box("Metal1", source - strip, plan["rail_vss"], source + strip, plan["nmos"])

        # Join the drains and take TRIGGER down on Metal3
        for y in (plan["pmos"], plan["nmos"]):
            style.stack(drawing, drain, y)
        drawing.box("Metal3", drain - half3, 0, drain + half3, plan["pmos"] + endcap)

    def route_reference_lines(self, drawing: Drawing, plan: dict) -> dict:
        """Run DB and D down on Metal2 and out to the left edge on Metal3 at each amplifier row; return the pieces."""
        rule = self.rule
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2
        reach = rule("V2.a") // 2 + rule("M2.c1")
        lines = {"DB": [], "D": []}
        for net, line, heights in (("DB", "BL", self.db_heights), ("D", "BLB", self.d_heights)):
            x = self.line_x(0, line)
            drawing.box("Metal2", x - half2, min(heights) - reach, x + half2, plan["precharge"])
            for y in heights:
                drawing.box("Metal2", x - half2, y - reach, x + half2, y + reach)
                self.style.via(drawing, "Via2", x, y)
                lines[net].append(drawing.box("Metal3", 0, y - half3, x + reach, y + half3))
        return lines

    def add_ports(self, drawing: Drawing, plan: dict, rail: kdb.Box, lines: dict) -> None:
        half2, half3 = self.rule("M2.a") // 2, self.rule("M3.a") // 2
        top = self.height
        for name, column, line in (("DB", 0, "BL"), ("D", 0, "BLB"), ("TIMING_BL", 1, "BL"), ("TIMING", 1, "BLB")):
            x = self.line_x(column, line)
            drawing.port(name, "Metal2", kdb.Box(x - half2, plan["precharge"], x + half2, top), label=self.label)
        for name in ("DB", "D"):
            for box in lines[name]:
                drawing.port(name, "Metal3", kdb.Box(0, box.bottom, half3, box.top), label=self.label)
        precharge = {port.name: port for port in self.precharge.draw().ports}
        bar = precharge["PCHB"].box.moved(0, plan["precharge"])
        drawing.port("PCHB", "Metal1", kdb.Box(0, bar.bottom, self.width, bar.top), direction="INPUT", label=self.label)
        drawing.box("Metal1", 0, bar.bottom, self.width, bar.top)
        vdd = precharge["VDD"].box.moved(0, plan["precharge"])
        drawing.port("VDD", "Metal1", kdb.Box(0, vdd.bottom, self.width, vdd.top), use="POWER", label=self.label)
        drawing.port("VSS", "Metal1", rail, use="GROUND", label=self.label)
        device = self.inverter("sg13_lv_nmos")
        drain = self.inverter_x + device.contact_columns()[1]
        drawing.port("TRIGGER", "Metal3", kdb.Box(drain - half3, 0, drain + half3, plan["output"]), direction="OUTPUT", label=self.label)

