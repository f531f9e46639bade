"""Tile floor plan."""

from dataclasses import dataclass
from functools import cached_property

import klayout.db as kdb

from capsa.cells.array import MIRROR, BitcellArray
from capsa.cells.bitcell import BitcellCore
from capsa.cells.column import ColumnFrame
from capsa.cells.precharge import Precharge
from capsa.cells.row_decoder import RowDecoder
from capsa.cells.sense_stack import SenseStack
from capsa.cells.write_driver import WriteDriver
from capsa.tech import RuleError
from capsa.views import Drawing, spice_subckt

GENERATOR = "capsa.cells.sram16"

# Metals from a rail up to the supply straps, each with the via above it
STACK = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"))

# Side of a via-stack pad, which must hold the least metal area
PAD = 390

# Width of each supply strap on Metal5
STRAP = 800

# Steps of the search for a clear via-stack site along a rail
SEARCH_STEP = 10


@dataclass(frozen=True)
class Pin:
    """A net that a slot's cell must meet, on a layer, within a box of the tile."""

    name: str
    layer: str
    box: kdb.Box


@dataclass(frozen=True)
class Slot:
    """A box of the tile kept for a cell that is not built yet."""

    name: str
    box: kdb.Box
    holds: str
    pins: tuple[Pin, ...]


@dataclass(frozen=True)
class Tile:
    """The sram16 floor plan with the built cells.

    The row decoder stands left of the array with its row origin on the
    array's bottom edge. Under each data column lie, from the array down, the
    precharge-equaliser, the column pair's sense stack and the write driver.
    The dummy column's cores are the array's last two columns, a reference
    column wired to a zero and a timing column wired to a one, and its
    periphery slot spans them and one column beyond. The control slot
    lies under the decoder. A slice keeps every array column, so that its word
    lines carry the tile's load, and periphery under its data columns only.
    """

    name: str
    core: BitcellCore
    rows: int = 16
    data_columns: int = 16
    array_columns: int = 18

    def __post_init__(self):
        if self.data_columns < 2 or self.data_columns % 2:
            raise RuleError(f"{self.name}: data_columns = {self.data_columns}: sense stacks serve columns in pairs")
        if self.array_columns < self.data_columns + 2:
            raise RuleError(f"{self.name}: array_columns = {self.array_columns}: the array needs the data columns and the dummy column's two")

    @property
    def dummy_column(self) -> int:
        """The dummy column's reference column, the first of its two, near where the word lines end."""
        return self.array_columns - 2

    @property
    def timing_column(self) -> int:
        """The dummy column's timing column, the array's last."""
        return self.array_columns - 1

    @property
    def dummy_lines(self) -> list[str]:
        """Bit lines of the reference and timing columns, which the dummy column's slot takes."""
        return [f"{line}[{column}]" for column in (self.dummy_column, self.timing_column) for line in ("BL", "BLB")]

    @property
    def wired(self) -> tuple[str, ...]:
        """Data cores in every column but the dummy column's reference and timing columns."""
        return ("",) * (self.array_columns - 2) + ("zero", "one")

    @property
    def tech(self):
        return self.core.tech

    @property
    def frame(self) -> ColumnFrame:
        return ColumnFrame(self.core)

    # Blocks

    @cached_property
    def array(self) -> BitcellArray:
        """The data columns and the dummy column's two, unlabelled under the tile's name."""
        return BitcellArray(f"{self.name}_array", self.core, self.rows, self.array_columns, label=False, wired=self.wired)

    @cached_property
    def decoder(self) -> RowDecoder:
        return RowDecoder(self.frame, self.array, label=False, name=f"{self.name}_decoder")

    @cached_property
    def precharge(self) -> Precharge:
        return Precharge(self.frame, label=False, name=f"{self.name}_precharge")

    @cached_property
    def write_driver(self) -> WriteDriver:
        return WriteDriver(self.frame, label=False, name=f"{self.name}_write_driver")

    @cached_property
    def sense_stack(self) -> SenseStack:
        return SenseStack(self.frame, label=False, name=f"{self.name}_sense_stack")

    @cached_property
    def drawn(self) -> dict[str, Drawing]:
        """Each block drawn once, by block name."""
        blocks = {"array": self.array, "decoder": self.decoder, "precharge": self.precharge, "write_driver": self.write_driver, "sense_stack": self.sense_stack}
        return {name: block.draw() for name, block in blocks.items()}

    # Floor plan

    @property
    def periphery_height(self) -> int:
        return self.write_driver.height + self.sense_stack.height + self.precharge.height

    @property
    def array_x(self) -> int:
        return self.decoder.width

    @property
    def array_y(self) -> int:
        return self.periphery_height

    @property
    def decoder_y(self) -> int:
        """The decoder's row origin meets the array's bottom edge."""
        y = self.array_y - self.decoder.plan()["origin"]
        if y < 0:
            raise RuleError(f"{self.name}: the column periphery is lower than the decoder's part below its rows")
        return y

    def column_x(self, column: int) -> int:
        return self.array_x + column * self.frame.width

    @property
    def width(self) -> int:
        return self.column_x(self.array_columns) + self.frame.width

    @property
    def height(self) -> int:
        return self.array_y + self.array.top

    def column_transform(self, column: int, y: int) -> kdb.Trans:
        """Place a column's cell from the column's left edge, mirrored when the column is odd."""
        if column % 2:
            return kdb.Trans(kdb.Vector(self.column_x(column + 1), y)) * MIRROR
        return kdb.Trans(self.column_x(column), y)

    def slots(self) -> list[Slot]:
        """The boxes kept for the control cell and the dummy column's periphery."""
        rule = self.tech.value
        driver, stack = self.write_driver, self.sense_stack
        stack_y = driver.height
        precharge_y = stack_y + stack.height
        left = self.column_x(self.dummy_column)
        half2, half3 = rule("M2.a") // 2, rule("M3.a") // 2

        # Control cell under the decoder
        decoder = self.drawn["decoder"]
        control_pins = []
        for port in decoder.ports:
            if port.name.startswith("ADDR") or port.name in ("CLK", "WLEN"):
                box = port.box.moved(0, self.decoder_y)
                control_pins.append(Pin(f"decoder {port.name}", port.layer, kdb.Box(box.left, self.decoder_y - half3, box.right, self.decoder_y + half3)))
        for port in self.drawn["write_driver"].ports:
            if port.name in ("CLK", "WEN"):
                control_pins.append(Pin(f"column {port.name}", port.layer, kdb.Box(self.array_x - half3, port.box.bottom, self.array_x, port.box.top)))
        control = Slot("control", kdb.Box(0, 0, self.array_x, self.decoder_y), "CLK buffer, WE register, precharge and word-line enable, write enable and sense-enable gate", tuple(control_pins))

        # Dummy column's periphery under its two columns and one beyond
        dummy_pins = []
        for port in self.drawn["array"].ports:
            if port.name in self.dummy_lines:
                box = port.box.moved(self.array_x, self.array_y)
                dummy_pins.append(Pin(port.name, "Metal2", kdb.Box(box.left, self.array_y - half2, box.right, self.array_y)))
        for port in self.drawn["sense_stack"].ports:
            if port.name in ("SE", "D", "DB") and port.layer == "Metal3":
                box = port.box.moved(0, stack_y)
                dummy_pins.append(Pin(port.name, "Metal3", kdb.Box(left, box.bottom, left + half3, box.top)))
        for port in self.drawn["precharge"].ports:
            if port.name == "PCHB":
                box = port.box.moved(0, precharge_y)
                dummy_pins.append(Pin("PCHB", port.layer, kdb.Box(left, box.bottom, left + half3, box.top)))
        dummy = Slot("dummy_column", kdb.Box(left, 0, self.width, self.array_y), "the precharge-equalisers of the reference and timing columns, the D, DB and timing lines and the sense-enable threshold inverter", tuple(dummy_pins))
        return [control, dummy]

    def decap_areas(self) -> list[kdb.Box]:
        """Boxes kept for decap: right of the array, above the dummy column's slot."""
        return [kdb.Box(self.column_x(self.array_columns), self.array_y, self.width, self.height)]

    # Layout

    def parts(self) -> list:
        """Every cell drawn for this one, leaves first, each once."""
        parts = {}
        for block in (self.array, self.decoder, self.precharge, self.write_driver, self.sense_stack):
            for part in [*block.parts(), block]:
                parts.setdefault(part.name, part)
        return list(parts.values())

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.tech)
        self.place_array(drawing)
        self.place_decoder(drawing)
        self.place_columns(drawing)
        self.route_outputs(drawing)
        self.join_sense_lines(drawing)
        self.route_supplies(drawing)
        self.add_ports(drawing)
        return drawing

    def place_array(self, drawing: Drawing) -> None:
        drawing.place(self.drawn["array"], kdb.Trans(self.array_x, self.array_y))

    def place_decoder(self, drawing: Drawing) -> None:
        """Abut the decoder's word-line exits on the array's word lines."""
        drawing.place(self.drawn["decoder"], kdb.Trans(0, self.decoder_y))

    def place_columns(self, drawing: Drawing) -> None:
        """Stack the precharge, sense stack and write driver under each data column."""
        driver, precharge, stack = self.drawn["write_driver"], self.drawn["precharge"], self.drawn["sense_stack"]
        stack_y = self.write_driver.height
        precharge_y = stack_y + self.sense_stack.height
        for column in range(self.data_columns):
            drawing.place(driver, self.column_transform(column, 0))
            drawing.place(precharge, self.column_transform(column, precharge_y))
        for pair in range(self.data_columns // 2):
            drawing.place(stack, kdb.Trans(self.column_x(2 * pair), stack_y))

    def route_outputs(self, drawing: Drawing) -> None:
        """Carry each DOUT on Metal4 from the sense stack past the write drivers to the bottom edge."""
        stack_y = self.write_driver.height
        for pair in range(self.data_columns // 2):
            for port in self.drawn["sense_stack"].ports:
                if port.name.startswith("DOUT"):
                    box = port.box.moved(self.column_x(2 * pair), stack_y)
                    drawing.box("Metal4", box.left, 0, box.right, box.top)

    def join_sense_lines(self, drawing: Drawing) -> None:
        """Join the two amplifier rows' SE, D and DB lines on Metal5, each where both ends leave room for a via stack."""
        rule = self.tech.value
        half = rule("M5.a") // 2
        stack_y = self.write_driver.height
        clear = STRAP // 2 + rule("M5.b") + half
        regions = {layer: drawing.region(layer) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")}
        for name in ("SE", "D", "DB"):
            lines = sorted((port.box.moved(self.array_x, stack_y) for port in self.drawn["sense_stack"].ports if port.name == name), key=lambda box: box.bottom)
            site = self.join_site(regions, lines, clear)
            if site is None:
                raise RuleError(f"{self.name}: no column pair leaves room to join the two {name} lines")
            lower, upper = kdb.Point(site, lines[0].center().y), kdb.Point(site, lines[-1].center().y)
            for point in (lower, upper):
                self.via_stack(drawing, "Metal3", point)
                for shape_layer, box in self.stack_boxes("Metal3", point):
                    if shape_layer in regions:
                        regions[shape_layer].insert(box)
            line = drawing.box("Metal5", site - half, lower.y - PAD // 2, site + half, upper.y + PAD // 2)
            regions["Metal5"].insert(line)

    def join_site(self, regions: dict, lines: list[kdb.Box], clear: int) -> int | None:
        """The x nearest a pair's middle, in the first pair that has one, where both lines take a via stack."""
        rule = self.tech.value
        for pair in range(self.data_columns // 2):
            left, right = self.column_x(2 * pair) + clear, self.column_x(2 * pair + 2) - clear
            middle = self.column_x(2 * pair + 1)
            for x in sorted(range(left, right + 1, SEARCH_STEP), key=lambda value: (abs(value - middle), value)):
                ends = [self.via_site(regions, "Metal3", line, x, 0) for line in (lines[0], lines[-1])]
                if any(end is None for end in ends):
                    continue
                half = rule("M5.a") // 2
                span = kdb.Box(x - half, lines[0].center().y - PAD // 2, x + half, lines[-1].center().y + PAD // 2)
                if (regions["Metal5"] & kdb.Region(span.enlarged(rule("M5.b"), rule("M5.b")))).is_empty():
                    return x
        return None

    def strap_x(self, net: str) -> list[int]:
        """Centres of the Metal5 straps, on the column-pair boundaries, VDD and VSS in turn from the array's left edge.

        Most rails of the column periphery leave room for a via stack only
        near a pair boundary, so each pair has one strap of each net at its
        two edges.
        """
        boundaries = [self.column_x(2 * index) for index in range(self.data_columns // 2 + 1)]
        return boundaries[0::2] if net == "VDD" else boundaries[1::2]

    def rails(self) -> dict[str, list[tuple[str, kdb.Box]]]:
        """Every supply rail of the column periphery and the array in tile coordinates, with its layer.

        A rail across its cell's full width runs on across the data columns.
        The rings of the sense stacks are rails of their own pair.
        """
        rails = {"VDD": [], "VSS": []}
        stack_y = self.write_driver.height
        precharge_y = stack_y + self.sense_stack.height
        right = self.column_x(self.data_columns)
        placed = [("write_driver", 0), ("sense_stack", stack_y), ("precharge", precharge_y)]
        for name, y in placed:
            drawing = self.drawn[name]
            width = drawing.bbox().width()
            for port in drawing.ports:
                if port.name not in rails or port.layer != "Metal1":
                    continue
                box = port.box.moved(self.array_x, y)
                if port.box.width() == width:
                    rails[port.name].append(("Metal1", kdb.Box(self.array_x, box.bottom, right, box.top)))
                else:
                    for pair in range(self.data_columns // 2):
                        rails[port.name].append(("Metal1", box.moved(2 * pair * self.frame.width, 0)))
        # Take each ring's top side too, since the lower ring's bottom side has no room for a riser
        amplifier, plan = self.sense_stack.amplifier, self.sense_stack.plan()
        inner, ring = amplifier.ring_inner, amplifier.ring.width_nm
        for bottom in (plan["lower"], plan["upper"]):
            side = kdb.Box(inner.left - ring, inner.top, inner.right + ring, inner.top + ring).moved(self.array_x, stack_y + bottom)
            for pair in range(self.data_columns // 2):
                rails["VSS"].append(("Metal1", side.moved(2 * pair * self.frame.width, 0)))
        for port in self.drawn["array"].ports:
            if port.name in rails:
                rails[port.name].append((port.layer, port.box.moved(self.array_x, self.array_y)))
        return rails

    def route_supplies(self, drawing: Drawing) -> None:
        """Run the supply straps on Metal5 and drop a via stack from them onto every rail they cross."""
        rule = self.tech.value
        half = STRAP // 2
        signals = drawing.region("Metal5")
        for net in ("VSS", "VDD"):
            for x in self.strap_x(net):
                drawing.box("Metal5", x - half, 0, x + half, self.height)

        # Join each rail under each strap that crosses it
        reach = half - rule("V4.a") // 2 - rule("M5.c")
        regions = {layer: drawing.region(layer) for layer in ("Metal2", "Metal3", "Metal4")}
        for net, rails in self.rails().items():
            for layer, rail in rails:
                for x in self.strap_x(net):
                    if not rail.left - self.frame.width <= x <= rail.right + self.frame.width:
                        continue
                    site = self.via_site(regions, layer, rail, x, reach)
                    if site is not None:
                        self.via_stack(drawing, layer, site)
                        self.mark(regions, self.stack_boxes(layer, site))
                        continue

                    # Rise off a rail with no room under the strap, and jog back on Metal5
                    if layer != "Metal1":
                        continue
                    site = self.riser_site(regions, signals, rail, x)
                    if site is None:
                        continue
                    boxes = self.riser_boxes(rail, site)
                    for shape_layer, box in boxes:
                        drawing.box(shape_layer, box.left, box.bottom, box.right, box.top)
                    self.mark(regions, boxes)
                    drawing.box("Metal5", min(site.x, x) - PAD // 2, site.y - PAD // 2, max(site.x, x) + PAD // 2, site.y + PAD // 2)

        # Join each VSS strap to the array's Metal4 VSS straps beside it
        via = rule("V4.a") // 2
        edge = self.array.plan.edge
        for x in self.strap_x("VSS"):
            for centre in (x - edge, x + edge):
                for index in range(len(self.array.strap_rows())):
                    y = self.array_y + self.array.strap_bottom(index) + self.array.strap.height // 2
                    drawing.box("Via4", centre - via, y - via, centre + via, y + via)

        # Join the decoder's VDD line to the array's bus on Metal3
        lines = {port.name: port.box.moved(0, self.decoder_y) for port in self.drawn["decoder"].ports if port.name in ("VDD", "VSS")}
        bus = next(port.box for port in self.drawn["array"].ports if port.name == "VDD").moved(self.array_x, self.array_y)
        drawing.box("Metal3", lines["VDD"].left, bus.bottom, bus.left, bus.top)

        # Join the decoder's VSS line to the array's first Metal4 VSS strap
        y = self.array_y + self.array.strap.height // 2
        x = lines["VSS"].center().x
        drawing.box("Via3", x - via, y - via, x + via, y + via)
        pad = rule("M4.a") // 2 + rule("M4.c1")
        drawing.box("Metal4", x - pad, y - pad, self.array_x + edge, y + pad)

    @property
    def rail_end(self) -> int:
        """Least distance of a Via1 centre from a rail's end, for its endcap."""
        return self.tech.value("V1.a") // 2 + self.tech.value("V1.c1")

    @staticmethod
    def mark(regions: dict, boxes: list[tuple[str, kdb.Box]]) -> None:
        """Add drawn shapes to the regions that later searches must clear."""
        for layer, box in boxes:
            if layer in regions:
                regions[layer].insert(box)

    def riser_boxes(self, rail: kdb.Box, site: kdb.Point) -> list[tuple[str, kdb.Box]]:
        """A Via1 on the rail, a Metal2 riser to the site, and the via stack from Metal2 there."""
        rule = self.tech.value
        via, half = rule("V1.a") // 2, rule("M2.a") // 2
        end = via + rule("M2.c1")
        y = rail.center().y
        boxes = [("Via1", kdb.Box(site.x - via, y - via, site.x + via, y + via))]
        boxes.append(("Metal2", kdb.Box(site.x - half, min(y, site.y) - end, site.x + half, max(y, site.y) + end)))
        return boxes + self.stack_boxes("Metal2", site)

    def riser_site(self, regions: dict, signals: kdb.Region, rail: kdb.Box, x: int) -> kdb.Point | None:
        """The site nearest the strap, within a column pair of it, reached by a Metal2 riser off the rail.

        The riser is long enough to hold M2.d, and the Metal5 jog back to the
        strap stays clear of the signal lines on Metal5.
        """
        rule = self.tech.value
        y = rail.center().y
        end = rule("V1.a") // 2 + rule("M2.c1")
        least = max(-(-rule("M2.d") // rule("M2.a")) - 2 * end, PAD)
        longest = least + 4 * PAD
        span = 2 * self.frame.width - STRAP // 2 - rule("M5.b") - PAD // 2

        # Find where a stack's pads fit and where a riser's centre line may run
        window = kdb.Region(kdb.Box(x - span - 2 * PAD, y - longest - 2 * PAD, x + span + 2 * PAD, y + longest + 2 * PAD))
        fits = window.dup()
        for layer in ("Metal3", "Metal4"):
            fits -= (regions[layer] & window).sized(rule(f"M{layer[-1]}.b") + PAD // 2)
        forbidden = (regions["Metal2"] & window).sized(rule("M2.b") + rule("M2.a") // 2)
        signals = (signals & window).sized(rule("M5.b") + PAD // 2)

        # Search columns outward from the strap, and each column up and down from the rail
        best = None
        for offset in sorted(range(-span, span + 1, 2 * SEARCH_STEP), key=lambda value: (abs(value), value)):
            if best is not None and abs(offset) > best[0]:
                break
            column = x + offset
            if not rail.left + self.rail_end <= column <= rail.right - self.rail_end:
                continue
            for sign in (1, -1):
                far = y + sign * (longest + end)
                line = kdb.Region(kdb.Box(column - 1, min(far, y - sign * end), column + 1, max(far, y - sign * end)))
                stops = [polygon.bbox() for polygon in (forbidden & line).each()]
                limit = far
                for stop in stops:
                    edge = stop.bottom if sign > 0 else stop.top
                    if sign * (edge - limit) < 0:
                        limit = edge if sign * (edge - y) > 0 else y
                for piece in sorted((fits & line).each(), key=lambda polygon: sign * polygon.bbox().center().y):
                    box = piece.bbox()
                    start = max(box.bottom, y + least) if sign > 0 else min(box.top, y - least)
                    if sign * (limit - start - sign * end) < 0 or not box.bottom <= start <= box.top:
                        continue
                    site = kdb.Point(column, start)
                    if not PAD // 2 <= site.y <= self.height - PAD // 2:
                        continue
                    jog = kdb.Box(min(column, x), site.y - 1, max(column, x), site.y + 1)
                    if not (signals & kdb.Region(jog)).is_empty():
                        continue
                    rank = (abs(offset), abs(site.y - y), offset, sign)
                    if best is None or rank < best[:4]:
                        best = (*rank, site)
                    break
        return best[-1] if best else None

    def stack_boxes(self, layer: str, site: kdb.Point) -> list[tuple[str, kdb.Box]]:
        """Vias and pads from a rail's layer up to Metal5 at one site."""
        rule = self.tech.value
        start = [name for name, _ in STACK].index(layer)
        boxes = []
        for index, (metal, via) in enumerate(STACK[start:]):
            half = rule(f"V{via[-1]}.a") // 2
            boxes.append((via, kdb.Box(site.x - half, site.y - half, site.x + half, site.y + half)))
            if index > 0:
                boxes.append((metal, kdb.Box(site.x - PAD // 2, site.y - PAD // 2, site.x + PAD // 2, site.y + PAD // 2)))
        return boxes

    def via_stack(self, drawing: Drawing, layer: str, site: kdb.Point) -> None:
        for shape_layer, box in self.stack_boxes(layer, site):
            drawing.box(shape_layer, box.left, box.bottom, box.right, box.top)

    def via_site(self, regions: dict, layer: str, rail: kdb.Box, x: int, reach: int) -> kdb.Point | None:
        """The site nearest x on the rail's centre line where every pad above the rail clears other shapes."""
        rule = self.tech.value
        y = rail.center().y
        limit = reach // SEARCH_STEP
        window = kdb.Region(kdb.Box(x - reach - 2 * PAD, y - 2 * PAD, x + reach + 2 * PAD, y + 2 * PAD))
        regions = {name: region & window for name, region in regions.items()}
        for step in sorted(range(-limit, limit + 1), key=lambda value: (abs(value), value)):
            site = kdb.Point(x + step * SEARCH_STEP, y)
            if not rail.left + self.rail_end <= site.x <= rail.right - self.rail_end:
                continue
            clear = True
            for shape_layer, box in self.stack_boxes(layer, site):
                if shape_layer not in regions or shape_layer.startswith("Via"):
                    continue
                space = rule(f"M{shape_layer[-1]}.b")
                if not (regions[shape_layer] & kdb.Region(box.enlarged(space, space))).is_empty():
                    clear = False
                    break
            if clear:
                return site
        return None

    def add_ports(self, drawing: Drawing) -> None:
        """Label the tile's ports, those that the slots' cells will take included."""
        stack_y = self.write_driver.height
        precharge_y = stack_y + self.sense_stack.height

        # Decoder inputs and the supplies at the decoder
        for port in self.drawn["decoder"].ports:
            if port.name.startswith("ADDR") or port.name in ("CLK", "WLEN", "VDD", "VSS"):
                name = "DECODER_CLK" if port.name == "CLK" else port.name
                drawing.port(name, port.layer, port.box.moved(0, self.decoder_y), direction=port.direction, use=port.use)

        # Column inputs at column 0, the lines running on across every column
        for port in self.drawn["write_driver"].ports:
            if port.name in ("CLK", "WEN"):
                drawing.port(port.name, port.layer, port.box.moved(self.array_x, 0), direction="INPUT")
        for port in self.drawn["precharge"].ports:
            if port.name == "PCHB":
                drawing.port(port.name, port.layer, port.box.moved(self.array_x, precharge_y), direction="INPUT")
        labelled = set()
        for port in self.drawn["sense_stack"].ports:
            if port.name in ("SE", "D", "DB") and port.name not in labelled:
                labelled.add(port.name)
                drawing.port(port.name, port.layer, port.box.moved(self.array_x, stack_y), direction="INPUT")

        # Data of each column at the bottom edge
        for column in range(self.data_columns):
            transform = self.column_transform(column, 0)
            for port in self.drawn["write_driver"].ports:
                if port.name == "DIN":
                    drawing.port(f"DIN[{column}]", port.layer, port.box.transformed(transform), direction="INPUT")
        for pair in range(self.data_columns // 2):
            for port in self.drawn["sense_stack"].ports:
                if port.name.startswith("DOUT"):
                    index = 2 * pair + int(port.name[5])
                    box = port.box.moved(self.column_x(2 * pair), 0)
                    drawing.port(f"DOUT[{index}]", "Metal4", kdb.Box(box.left, 0, box.right, box.width()), direction="OUTPUT")

        # Dummy column's bit lines, which its slot will take
        for port in self.drawn["array"].ports:
            if port.name in self.dummy_lines:
                drawing.port(port.name, port.layer, port.box.moved(self.array_x, self.array_y))

    # Schematic

    @property
    def ports(self) -> list[str]:
        addresses = [f"ADDR[{bit}]" for bit in range(4)]
        data = [f"DIN[{column}]" for column in range(self.data_columns)] + [f"DOUT[{column}]" for column in range(self.data_columns)]
        dummy = [*self.dummy_lines, "D", "DB", "SE", "PCHB"]
        return addresses + ["DECODER_CLK", "WLEN", "CLK", "WEN"] + data + dummy + ["VDD", "VSS"]

    def spice(self) -> str:
        """Every block's subcircuit, then the tile's instances."""
        array, decoder, precharge, driver, stack = self.array, self.decoder, self.precharge, self.write_driver, self.sense_stack
        words = " ".join(f"WL[{row}]" for row in range(self.rows))
        instances = [f"XARRAY {' '.join(array.ports)} {array.name}"]
        instances.append(f"XDECODER ADDR[0] ADDR[1] ADDR[2] ADDR[3] DECODER_CLK WLEN {words} VDD VSS {decoder.name}")
        for column in range(self.data_columns):
            instances.append(f"XPRECHARGE{column} BL[{column}] BLB[{column}] PCHB VDD {precharge.name}")
            instances.append(f"XDRIVER{column} BL[{column}] BLB[{column}] DIN[{column}] CLK WEN VDD VSS {driver.name}")
        for pair in range(self.data_columns // 2):
            even, odd = 2 * pair, 2 * pair + 1
            instances.append(f"XSENSE{pair} BL[{even}] BLB[{even}] BL[{odd}] BLB[{odd}] D DB SE DOUT[{even}] DOUT[{odd}] VDD VSS {stack.name}")
        blocks = array.spice() + decoder.spice() + precharge.spice() + driver.spice() + stack.spice()
        return blocks + spice_subckt(self.name, self.ports, instances, GENERATOR)
