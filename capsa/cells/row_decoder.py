"""Row decoder."""

from dataclasses import dataclass

import klayout.db as kdb

from capsa.cells.array import BitcellArray
from capsa.cells.bitcell import up
from capsa.cells.column import ColumnFrame
from capsa.cells.flip_flop import FlipFlop
from capsa.primitives import MosArray, TapStrap
from capsa.tech import RuleError, nm
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.row_decoder"

# Address bits and rows
BITS = 4
ROWS = 16

# Diffusion positions of each strip kind from the bottom, contacts and gates
# alternating. Inputs are contacted left of the NMOS diffusion, the last gate
# of a gate and its inverter takes the inner node in the gap between the
# diffusions, and the last contact is the output. The stack nodes are
# contacted but joined to nothing.
KINDS = {
    "inverter": {
        "nmos": ("VSS", "in0", "out"),
        "pmos": ("VDD", "in0", "out"),
    },
    "nand2": {
        "nmos": ("inner", "in0", "stack0", "in1", "VSS", "inner", "out"),
        "pmos": ("VDD", "in0", "inner", "in1", "VDD", "inner", "out"),
    },
    "nand3": {
        "nmos": ("inner", "in0", "stack0", "in1", "stack1", "in2", "VSS", "inner", "out"),
        "pmos": ("inner", "in0", "VDD", "in1", "inner", "in2", "VDD", "inner", "out"),
    },
}

# Diffusion space kept by a predecoder strip's band above and below its rows
BAND_MARGIN = 345

# Height of a band that holds the substrate and well ties, the array's strap height
TIE_BAND = 510

# Word-line drivers between two tie bands
ROWS_PER_TIE = 4

# Width of the Metal3 supply lines and of the CLK line along the registers
SUPPLY_WIDTH = 600
CLOCK_WIDTH = 300

# Half the length of a contact row's Metal1 bar at least, for M1.d
BAR_REACH = 175

# Pitch of the Metal2 tracks left of the strips
TRACK_PITCH = 410

# Gate contact of an input, left of the widest NMOS diffusion
INPUT_CONTACT = 280

# Space between the register row's top edge and the first tie band, which holds
# the Via2 of each address output
OUTPUT_GAP = 600

# Inner node's gate contact right of the NMOS diffusion, Cnt.e clear of it and
# Cnt.e clear of the PMOS diffusion across the gap
GAP_CONTACT = 240

# Word-line exit right of the NWell, and the right edge beyond it
EXIT_SPACE = 400
EDGE_SPACE = 700


@dataclass(frozen=True)
class Strip:
    """One gate and its output inverter in a turned strip.

    The gate's devices and the inverter's share the supply contact between
    them, so each part keeps its own widths, NMOS then PMOS.
    """

    name: str
    kind: str
    inputs: tuple[str, ...]
    output: str
    gate_widths: tuple[float, float]
    inverter_widths: tuple[float, float]

    def net(self, generic: str) -> str:
        if generic.startswith("in") and generic[2:].isdigit():
            return self.inputs[int(generic[2:])]
        if generic == "out":
            return self.output
        if generic in ("VDD", "VSS"):
            return generic
        return f"{self.name}_{generic}"

    @property
    def positions(self) -> int:
        return len(KINDS[self.kind]["nmos"])

    @property
    def fingers(self) -> int:
        return self.positions // 2

    @property
    def split(self) -> int:
        """Position of the supply contact that the gate shares with the inverter."""
        return self.positions - 3

    def width(self, device: str, finger: int) -> float:
        widths = self.inverter_widths if 2 * finger >= self.split else self.gate_widths
        return widths[0] if device == "sg13_lv_nmos" else widths[1]


def address_net(bit: int, value: int) -> str:
    """Register output of one address bit: Q for a one, QB for a zero."""
    return f"A{bit}" if value else f"A{bit}B"


@dataclass(frozen=True)
class RowDecoder:
    """Four address registers, two 2-to-4 predecoders and sixteen NAND word-line drivers, each word line at its array row's height.

    The predecoders take each register's master, which holds the captured
    address while CLK is high. Each driver also takes EN, high only while CLK
    and WLEN are both high, so that no word line is up while the masters follow
    ADDR with CLK low.
    """

    frame: ColumnFrame
    array: BitcellArray
    register_width: float = 1.0
    complement_widths: tuple[float, float] = (1.0, 2.0)
    enable_gate_widths: tuple[float, float] = (1.5, 2.0)
    enable_inverter_widths: tuple[float, float] = (2.0, 4.0)
    predecoder_gate_widths: tuple[float, float] = (1.5, 1.0)
    predecoder_inverter_widths: tuple[float, float] = (1.0, 3.0)
    row_gate_widths: tuple[float, float] = (1.5, 1.0)
    row_inverter_widths: tuple[float, float] = (1.5, 4.0)
    length: float = 0.13
    label: bool = True
    name: str = "row_decoder"

    def __post_init__(self):
        if self.array.rows != ROWS or self.array.rows_per_strap != 2:
            raise RuleError(f"{self.name}: the decoder drives {ROWS} rows with a strap every 2, the array has {self.array.rows} rows with a strap every {self.array.rows_per_strap}")
        for strip in self.row_strips():
            if self.active_length(strip) + self.rule("Act.b") > self.row_slot:
                raise RuleError(f"{self.name}: {strip.name} is longer than its {self.row_slot} nm slot less Act.b")
        for strip in self.strips():
            for width in (*strip.gate_widths, *strip.inverter_widths):
                if MosArray("sg13_lv_nmos", width, self.length, 1, kit=self.kit).dog_bone:
                    raise RuleError(f"{self.name}: {strip.name} needs devices at least as wide as a contact pad, not {width} um")

    @property
    def tech(self):
        return self.frame.tech

    @property
    def kit(self) -> str:
        return self.frame.core.kit

    def rule(self, name: str) -> int:
        return self.tech.value(name)

    @property
    def ports(self) -> list[str]:
        return [f"ADDR[{bit}]" for bit in range(BITS)] + ["CLK", "WLEN"] + [f"WL[{row}]" for row in range(ROWS)] + ["VDD", "VSS"]

    @property
    def register(self) -> FlipFlop:
        """The address register with its master's output, unlabelled under a name of its own."""
        return FlipFlop(self.frame, self.register_width, self.register_width, master_output=True, label=False, name=f"{self.name}_register")

    # Strips

    def predecoder_strips(self) -> list[Strip]:
        """The address complements, the enable and both predecoders, in order from the bottom."""
        complement = (self.complement_widths, self.complement_widths)
        predecoder = (self.predecoder_gate_widths, self.predecoder_inverter_widths)
        strips = [Strip(f"complement{bit}", "inverter", (f"A{bit}",), f"A{bit}B", *complement) for bit in range(BITS)]
        strips.append(Strip("enable", "nand2", ("WLEN", "CLK"), "EN", self.enable_gate_widths, self.enable_inverter_widths))
        for value in range(4):
            inputs = (address_net(3, value >> 1), address_net(2, value & 1))
            strips.append(Strip(f"high{value}", "nand2", inputs, f"PH{value}", *predecoder))
        for value in range(4):
            inputs = (address_net(1, value >> 1), address_net(0, value & 1))
            strips.append(Strip(f"low{value}", "nand2", inputs, f"PL{value}", *predecoder))
        return strips

    def row_inputs(self, row: int) -> tuple[str, str]:
        """PL of the row's two low address bits and PH of its two high bits."""
        return (f"PL{row % 4}", f"PH{row // 4}")

    def row_strips(self) -> list[Strip]:
        """Word-line driver i takes EN, the late input, next to its output, then its predecoder outputs."""
        return [
            Strip(f"row{row}", "nand3", ("EN", *self.row_inputs(row)), f"WL[{row}]", self.row_gate_widths, self.row_inverter_widths)
            for row in range(ROWS)
        ]

    def strips(self) -> list[Strip]:
        return self.predecoder_strips() + self.row_strips()

    def track_nets(self) -> list[str]:
        """Metal2 tracks right of the registers, left to right: CLK, WLEN, then each strip output in the order of its strip."""
        return ["CLK", "WLEN"] + [strip.output for strip in self.predecoder_strips()]

    # Views

    def spice(self) -> str:
        lines = []
        for bit in range(BITS):
            lines.append(f"XREGISTER{bit} ADDR[{bit}] CLK REGISTER{bit}_Q REGISTER{bit}_QB A{bit} VDD VSS {self.register.name}")
        for strip in self.strips():
            for device, supply, prefix in (("sg13_lv_nmos", "VSS", "N"), ("sg13_lv_pmos", "VDD", "P")):
                nets = KINDS[strip.kind]["nmos" if prefix == "N" else "pmos"]
                for finger in range(strip.fingers):
                    single = MosArray(device, strip.width(device, finger), self.length, 1, kit=self.kit)
                    drain, gate, source = (strip.net(nets[2 * finger + step]) for step in range(3))
                    lines.append(single.spice_device(f"X{strip.name.upper()}_{prefix}{finger}", drain, gate, source, supply))
        return self.register.spice() + spice_subckt(self.name, self.ports, lines, GENERATOR)

    # Plan across the cell, in nanometres

    @property
    def pitch(self) -> int:
        """Contact centre to gate centre along a strip."""
        return self.rule("Cnt.a") // 2 + self.rule("Cnt.f") + nm(self.length) // 2

    def active_length(self, strip: Strip) -> int:
        return (strip.positions - 1) * self.pitch + self.rule("Cnt.a") + 2 * self.rule("Cnt.c")

    def band_height(self, strip: Strip) -> int:
        return self.active_length(strip) + 2 * BAND_MARGIN

    def widths(self, device: str) -> list[int]:
        index = 0 if device == "sg13_lv_nmos" else 1
        return [nm(widths[index]) for strip in self.strips() for widths in (strip.gate_widths, strip.inverter_widths)]

    @property
    def register_right(self) -> int:
        return BITS * self.frame.width

    def register_transform(self, bit: int) -> kdb.Trans:
        """Place register k from its left edge, mirrored when k is odd, as the array places its columns."""
        width = self.frame.width
        if bit % 2:
            return kdb.Trans(kdb.Vector((bit + 1) * width, 0)) * kdb.Trans.M90
        return kdb.Trans(bit * width, 0)

    def output_x(self, bit: int, net: str) -> int:
        """Cell x of a register's Q or QB riser."""
        return (self.register_transform(bit) * kdb.Point(self.register.output_x(net), 0)).x

    def track_x(self, net: str) -> int:
        """Metal2 track of a net: an address output above its register, or a track right of the registers."""
        if net[0] == "A" and not net.endswith("B"):
            return self.output_x(int(net[1:]), "Y")
        first = self.register_right + self.frame.margin + TRACK_PITCH // 2
        return first + self.track_nets().index(net) * TRACK_PITCH

    @property
    def input_x(self) -> int:
        """Centre of each input's gate contact, clear of the last track's vias."""
        return self.track_x(self.track_nets()[-1]) + TRACK_PITCH + self.rule("M1.b") + BAR_REACH

    @property
    def nmos_right(self) -> int:
        return self.input_x + INPUT_CONTACT + max(self.widths("sg13_lv_nmos"))

    @property
    def pmos_left(self) -> int:
        return self.nmos_right + self.rule("NW.d") + self.rule("NW.c")

    @property
    def pmos_right(self) -> int:
        return self.pmos_left + max(self.widths("sg13_lv_pmos"))

    @property
    def vss_x(self) -> int:
        """The VSS line over the narrowest NMOS, so its vias land on every VSS contact row."""
        return self.nmos_right - min(self.widths("sg13_lv_nmos")) // 2

    @property
    def vdd_x(self) -> int:
        return self.pmos_left + min(self.widths("sg13_lv_pmos")) // 2

    @property
    def gap_x(self) -> int:
        """Centre of the inner node's contact and Metal1 in the gap between NMOS and PMOS."""
        return self.nmos_right + GAP_CONTACT

    @property
    def exit_x(self) -> int:
        return self.pmos_right + self.rule("NW.c") + EXIT_SPACE

    @property
    def width(self) -> int:
        return self.exit_x + EDGE_SPACE

    # Plan up the cell, in nanometres

    @property
    def address_via_y(self) -> int:
        """Height of the Via2 that takes each register output from its Metal3 riser to its Metal2 track."""
        return self.register.height + OUTPUT_GAP // 2

    @property
    def row_slot(self) -> int:
        """Pitch of the word-line drivers: each group of four rows shares the height of four array rows and two straps with one tie band."""
        group = self.array.strap_bottom(2) - self.array.strap_bottom(0)
        return (group - TIE_BAND) // ROWS_PER_TIE // (2 * self.tech.grid) * (2 * self.tech.grid)

    def plan(self) -> dict:
        """Tie bands and the first contact of every strip: predecoder strips in pairs between ties, then the rows in fours.

        The row region starts where the array's bottom strap would be, so that
        word line i leaves at the height of array row i above that origin. Its
        tie bands lie at every other strap, and each driver runs its word line
        on Metal2 to the height of its array row.
        """
        edge = self.rule("Cnt.a") // 2 + self.rule("Cnt.c")
        y = self.register.height + OUTPUT_GAP
        ties, strips = [], {}
        for index, strip in enumerate(self.predecoder_strips()):
            if index % 2 == 0:
                ties.append(y)
                y += TIE_BAND
            strips[strip.name] = y + BAND_MARGIN + edge
            y += self.band_height(strip)
        origin = y
        for index in range(0, len(self.array.strap_rows()), 2):
            ties.append(origin + self.array.strap_bottom(index))
        for row, strip in enumerate(self.row_strips()):
            group, slot = divmod(row, ROWS_PER_TIE)
            bottom = origin + self.array.strap_bottom(2 * group) + TIE_BAND + slot * self.row_slot
            strips[strip.name] = bottom + (self.row_slot - self.active_length(strip)) // 2 + edge
        return {"ties": ties, "strips": strips, "origin": origin}

    @property
    def height(self) -> int:
        return self.plan()["origin"] + self.array.top

    def position_y(self, strip: Strip, position: int) -> int:
        """Centre of a contact or gate position of a strip."""
        return self.plan()["strips"][strip.name] + position * self.pitch

    def wordline_y(self, row: int) -> int:
        return self.plan()["origin"] + self.array.row_bottom(row) + self.array.plan.wl_left

    def consumers(self) -> dict:
        """Every (net, gate height) where a strip takes an input, by net."""
        inputs: dict = {}
        for strip in self.strips():
            for index, net in enumerate(strip.inputs):
                inputs.setdefault(net, []).append(self.position_y(strip, 2 * index + 1))
        return inputs

    # Views

    def parts(self) -> list:
        parts = {}
        for part in [*self.register.parts(), self.register, self.tie("substrate"), self.tie("well")]:
            parts.setdefault(part.name, part)
        return list(parts.values())

    def tie(self, kind: str) -> TapStrap:
        """A tie across the NMOS diffusions and input contacts, or across the PMOS diffusions inside the NWell."""
        if kind == "substrate":
            left = self.input_x - BAR_REACH
            # End pSD.b short of the PMOS implant, which reaches pSD.i left of the PMOS diffusion
            right = self.pmos_left - self.rule("pSD.i") - self.rule("pSD.b") - self.rule("pSD.c1")
            return TapStrap(kind, (right - left) / 1000, kit=self.kit)
        enclosure = self.rule("NW.c") - self.rule("NW.e")
        return TapStrap(kind, (self.pmos_right - self.pmos_left + 2 * enclosure) / 1000, kit=self.kit)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        registers = self.place_registers(drawing)
        for strip in self.strips():
            self.place_devices(drawing, strip)
            self.connect_inputs(drawing, strip)
            self.connect_inner(drawing, strip)
            self.route_output(drawing, strip)
        self.add_wells_and_ties(drawing)
        self.route_tracks(drawing)
        lines = self.route_supplies(drawing)
        self.add_ports(drawing, registers, lines)
        return drawing

    def place_registers(self, drawing: Drawing) -> list:
        """Place the four registers in a row and run CLK along their bottom edge."""
        register = self.register.draw()
        for bit in range(BITS):
            drawing.place(register, self.register_transform(bit))

        # Fill the pSD notches where two registers meet at their left edges
        space = self.rule("pSD.b")
        for bit in range(2, BITS, 2):
            edge = bit * self.frame.width
            for polygon in register.region("pSD").each():
                box = polygon.bbox()
                if 0 < box.left < space:
                    drawing.box("pSD", edge - box.left, box.bottom, edge + box.left, box.top)
        if self.clock_line.top > self.register.clock_band:
            raise RuleError(f"{self.name}: the CLK line does not fit under the registers' D risers")
        line = self.clock_line
        drawing.box("Metal3", line.left, line.bottom, line.right, line.top)
        return [[port for port in register.ports] for _ in range(BITS)]

    @property
    def clock_line(self) -> kdb.Box:
        """CLK on Metal3 along the registers' bottom edge, on to its track."""
        bottom = self.rule("M3.b") // 2
        right = self.track_x("CLK") + self.rule("V2.a") // 2 + self.rule("M3.c1")
        return kdb.Box(0, bottom, right, bottom + CLOCK_WIDTH)

    def finger_x(self, device: str, width: int) -> tuple[int, int]:
        """NMOS diffusions end at the gap on the right, PMOS diffusions start at it on the left."""
        if device == "sg13_lv_nmos":
            return self.nmos_right - width, self.nmos_right
        return self.pmos_left, self.pmos_left + width

    def place_devices(self, drawing: Drawing, strip: Strip) -> None:
        """Draw both diffusions of a strip, their contact rows and the gates across the gap.

        Where a wider finger meets a narrower one at a shared contact row, the
        wider diffusion stops Gat.d short of the narrower finger's gate, and
        the contacts sit within the narrower width.
        """
        half_contact, enclosure = self.rule("Cnt.a") // 2, self.rule("Cnt.c")
        length = nm(self.length)
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            widths = [nm(strip.width(device, finger)) for finger in range(strip.fingers)]

            # Diffusion of each finger
            for finger, width in enumerate(widths):
                bottom = self.position_y(strip, 2 * finger) - half_contact - enclosure
                top = self.position_y(strip, 2 * finger + 2) + half_contact + enclosure
                if finger > 0 and widths[finger - 1] < width:
                    bottom = self.position_y(strip, 2 * finger - 1) + length // 2 + self.rule("Gat.d")
                if finger < strip.fingers - 1 and widths[finger + 1] < width:
                    top = self.position_y(strip, 2 * finger + 3) - length // 2 - self.rule("Gat.d")
                left, right = self.finger_x(device, width)
                drawing.box("Activ", left, bottom, right, top)

            # Contact rows within the narrower neighbouring finger
            for column in range(strip.fingers + 1):
                neighbours = [widths[finger] for finger in (column - 1, column) if 0 <= finger < strip.fingers]
                self.contact_row(drawing, device, min(neighbours), self.position_y(strip, 2 * column))

        # Gates from the NMOS endcap to the PMOS endcap
        for finger in range(strip.fingers):
            y = self.position_y(strip, 2 * finger + 1)
            left = self.finger_x("sg13_lv_nmos", nm(strip.width("sg13_lv_nmos", finger)))[0] - self.rule("Gat.c")
            right = self.finger_x("sg13_lv_pmos", nm(strip.width("sg13_lv_pmos", finger)))[1] + self.rule("Gat.c")
            drawing.box("GatPoly", left, y - length // 2, right, y + length // 2)

        # Implant over the PMOS diffusion, pSD.c past it along the strip and pSD.i past the gates across it
        reach = self.rule("Cnt.a") // 2 + self.rule("Cnt.c") + self.rule("pSD.c")
        drawing.box(
            "pSD",
            self.pmos_left - self.rule("pSD.i"),
            self.position_y(strip, 0) - reach,
            self.pmos_right + self.rule("pSD.i"),
            self.position_y(strip, strip.positions - 1) + reach,
        )

    def row_centre(self, device: str, width: int) -> int:
        left, right = self.finger_x(device, width)
        return (left + right) // 2

    def contact_row(self, drawing: Drawing, device: str, width: int, y: int) -> kdb.Box:
        """Contacts across a diffusion of some width under a Metal1 bar; return the bar."""
        contact, space, enclosure = (self.rule(name) for name in ("Cnt.a", "Cnt.b", "Cnt.c"))
        count = max(1, (width - 2 * enclosure + space) // (contact + space))
        centre = self.row_centre(device, width)
        first = centre - (count - 1) * (contact + space) // 2
        for index in range(count):
            x = first + index * (contact + space)
            drawing.box("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        reach = max((count - 1) * (contact + space) // 2 + contact // 2, BAR_REACH)
        half = contact // 2 + self.rule("M1.c1")
        return drawing.box("Metal1", centre - reach, y - half, centre + reach, y + half)

    def column_width(self, strip: Strip, device: str, position: int) -> int:
        """Width under a contact position: the narrower of the fingers beside it."""
        column = position // 2
        return min(nm(strip.width(device, finger)) for finger in (column - 1, column) if 0 <= finger < strip.fingers)

    def gate_contact(self, drawing: Drawing, x: int, y: int, upright: bool = False) -> None:
        """A contact on a square poly pad under a Metal1 pad of M1.d area, long along x or, upright, along y."""
        contact = self.rule("Cnt.a")
        pad = contact // 2 + self.rule("Cnt.d")
        drawing.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        drawing.box("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        half = contact // 2 + self.rule("M1.c1")
        if upright:
            drawing.box("Metal1", x - half, y - BAR_REACH, x + half, y + BAR_REACH)
        else:
            drawing.box("Metal1", x - BAR_REACH, y - half, x + BAR_REACH, y + half)

    def via(self, drawing: Drawing, layer: str, x: int, y: int) -> None:
        self.register.via(drawing, layer, x, y)

    def connect_inputs(self, drawing: Drawing, strip: Strip) -> None:
        """Run each input gate left to its contact and join the contact to the input's track on Metal1."""
        length = nm(self.length)
        half_via = self.rule("V1.a") // 2
        for index, net in enumerate(strip.inputs):
            y = self.position_y(strip, 2 * index + 1)
            gate_left = self.finger_x("sg13_lv_nmos", nm(strip.width("sg13_lv_nmos", index)))[0]
            drawing.box("GatPoly", self.input_x, y - length // 2, gate_left, y + length // 2)
            self.gate_contact(drawing, self.input_x, y)
            x = self.track_x(net)
            self.via(drawing, "Via1", x, y)
            drawing.box("Metal1", x - half_via - self.rule("V1.c1"), y - half_via - self.rule("V1.c"), self.input_x, y + half_via + self.rule("V1.c"))

    def connect_inner(self, drawing: Drawing, strip: Strip) -> None:
        """Contact the last gate in the gap and join it to the inner node's contact rows on Metal1."""
        if "inner" not in KINDS[strip.kind]["nmos"]:
            return
        gate = strip.positions - 2
        y_gate = self.position_y(strip, gate)
        self.gate_contact(drawing, self.gap_x, y_gate, upright=True)
        half_bar = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        rows = []
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            nets = KINDS[strip.kind]["nmos" if device == "sg13_lv_nmos" else "pmos"]
            for position, net in enumerate(nets):
                if net != "inner" or position % 2:
                    continue
                y = self.position_y(strip, position)
                rows.append(y)
                centre = self.row_centre(device, self.column_width(strip, device, position))
                drawing.box("Metal1", centre, y - half_bar, self.gap_x, y + half_bar)
        half = self.rule("Cnt.a") // 2 + self.rule("M1.c1")
        drawing.box("Metal1", self.gap_x - half, min(rows) - half_bar, self.gap_x + half, y_gate + half_bar)

    def output_vias(self, drawing: Drawing, strip: Strip) -> tuple[int, int, int]:
        """Via1 on the NMOS and PMOS output rows; return their x and the row's height."""
        y = self.position_y(strip, strip.positions - 1)
        xs = []
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            x = self.row_centre(device, self.column_width(strip, device, strip.positions - 1))
            self.via(drawing, "Via1", x, y)
            xs.append(x)
        return xs[0], xs[1], y

    def route_output(self, drawing: Drawing, strip: Strip) -> None:
        """Join the output rows on Metal2 and run the output left to its track, or right to the word-line exit."""
        nmos, pmos, y = self.output_vias(drawing, strip)
        half, endcap = self.rule("M2.a") // 2, self.rule("V1.a") // 2 + self.rule("M2.c1")
        if strip.output in self.track_nets():
            drawing.box("Metal2", self.track_x(strip.output) - half, y - half, pmos + endcap, y + half)
            return
        row = int(strip.output[3:-1])
        wordline = self.wordline_y(row)
        drawing.box("Metal2", nmos - endcap, y - half, self.exit_x + half, y + half)
        drawing.box("Metal2", self.exit_x - half, wordline - self.rule("V2.a") // 2 - self.rule("V2.c1"), self.exit_x + half, y + half)
        self.via(drawing, "Via2", self.exit_x, wordline)
        drawing.box("Metal3", self.exit_x - self.rule("V2.a") // 2 - self.rule("M3.c1"), wordline - self.rule("M3.a") // 2, self.width, wordline + self.rule("M3.a") // 2)

    def add_wells_and_ties(self, drawing: Drawing) -> None:
        """One NWell over the PMOS column, and a substrate and a well tie in every tie band."""
        plan = self.plan()
        bottom = plan["ties"][0]
        top = plan["ties"][-1] + TIE_BAND
        drawing.box("NWell", self.pmos_left - self.rule("NW.c"), bottom, self.pmos_right + self.rule("NW.c"), top)
        substrate, well = self.tie("substrate"), self.tie("well")
        for tie_bottom in plan["ties"]:
            centre = tie_bottom + TIE_BAND // 2
            drawing.place(substrate.draw(), kdb.Trans(self.input_x - BAR_REACH, centre))
            drawing.place(well.draw(), kdb.Trans(self.pmos_left - self.rule("NW.c") + self.rule("NW.e"), centre))

    def route_tracks(self, drawing: Drawing) -> None:
        """Draw each Metal2 track from its source to its highest gate, and lift each register output onto its track."""
        half2, half3 = self.rule("M2.a") // 2, self.rule("M3.a") // 2
        endcap = self.rule("V1.a") // 2 + self.rule("M2.c1")
        via_endcap = self.rule("V2.a") // 2 + self.rule("V2.c1")
        consumers = self.consumers()
        sources = {strip.output: self.position_y(strip, strip.positions - 1) - half2 for strip in self.predecoder_strips()}
        sources["WLEN"] = 0
        for bit in range(BITS):
            x = self.track_x(f"A{bit}")
            y = self.address_via_y
            sources[f"A{bit}"] = y - via_endcap
            drawing.box("Metal3", x - half3, self.register.height - 1, x + half3, y + self.rule("V2.a") // 2 + self.rule("M3.c1"))
            self.via(drawing, "Via2", x, y)

        # Lift CLK from its line along the registers onto its track
        line = self.clock_line
        sources["CLK"] = line.center().y - via_endcap
        self.via(drawing, "Via2", self.track_x("CLK"), line.center().y)
        for net, bottom in sources.items():
            x = self.track_x(net)
            drawing.box("Metal2", x - half2, bottom, x + half2, max(consumers[net]) + endcap)

    def stack(self, drawing: Drawing, x: int, y: int, pad: bool = False) -> None:
        """The register's via stack under a Metal3 line, with a Metal1 pad on a tie's thin strip."""
        self.register.stack(drawing, x, y)
        if pad:
            half = self.rule("V1.a") // 2
            drawing.box("Metal1", x - half - self.rule("V1.c1"), y - half - self.rule("V1.c"), x + half + self.rule("V1.c1"), y + half + self.rule("V1.c"))

    def route_supplies(self, drawing: Drawing) -> dict:
        """Metal3 VSS and VDD lines over the diffusions, stacked down to every supply row, tie and register rail."""
        lines = {}
        for net, x in (("VSS", self.vss_x), ("VDD", self.vdd_x)):
            lines[net] = drawing.box("Metal3", x - SUPPLY_WIDTH // 2, 0, x + SUPPLY_WIDTH // 2, self.height)

        # Supply rows of every strip
        for strip in self.strips():
            for device, net in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")):
                nets = KINDS[strip.kind]["nmos" if device == "sg13_lv_nmos" else "pmos"]
                for position, name in enumerate(nets):
                    if name == net:
                        self.stack(drawing, self.vss_x if net == "VSS" else self.vdd_x, self.position_y(strip, position))

        # Ties
        for tie_bottom in self.plan()["ties"]:
            centre = tie_bottom + TIE_BAND // 2
            self.stack(drawing, self.vss_x, centre, pad=True)
            self.stack(drawing, self.vdd_x, centre, pad=True)

        # Register rails, carried right on Metal1
        for index, centre in enumerate(self.register.plan()["rails"]):
            kind = "substrate" if index % 2 == 0 else "well"
            half = self.frame.rail(kind) // 2
            drawing.box("Metal1", self.register_right, centre - half, self.vdd_x + SUPPLY_WIDTH // 2, centre + half)

            # Keep the bottom rail's Metal2 pad inside the cell
            side = up(int(self.rule("M2.d") ** 0.5) + 1, 2 * self.tech.grid)
            self.stack(drawing, self.vss_x if kind == "substrate" else self.vdd_x, max(centre, side // 2))
        return lines

    def add_ports(self, drawing: Drawing, registers: list, lines: dict) -> None:
        half2, half3 = self.rule("M2.a") // 2, self.rule("M3.a") // 2
        for bit in range(BITS):
            port = next(port for port in registers[bit] if port.name == "D")
            box = port.box.transformed(self.register_transform(bit))
            drawing.port(f"ADDR[{bit}]", port.layer, box, direction="INPUT", label=self.label)
        drawing.port("CLK", "Metal3", self.clock_line, direction="INPUT", label=self.label)
        x = self.track_x("WLEN")
        drawing.port("WLEN", "Metal2", kdb.Box(x - half2, 0, x + half2, self.clock_line.top), direction="INPUT", label=self.label)
        for row in range(ROWS):
            y = self.wordline_y(row)
            drawing.port(f"WL[{row}]", "Metal3", kdb.Box(self.exit_x, y - half3, self.width, y + half3), direction="OUTPUT", label=self.label)
        drawing.port("VDD", "Metal3", lines["VDD"], use="POWER", label=self.label)
        drawing.port("VSS", "Metal3", lines["VSS"], use="GROUND", label=self.label)
