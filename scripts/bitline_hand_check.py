"""Bit-line delay against a hand calculation."""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.report_figures import ReportError, read_values  # noqa: E402
from capsa.study import bench  # noqa: E402

ROW = "array_bitline_delay0"
ARRAY = "array16"
CELL = "bitcell_asym"

# Fall of the bit line that the bench times, in V
SWING = 0.1

# Band of signoff's figure over the hand delay
# On the extracted array the ratio was 1.04 at tt and ran from 0.99 at ff to 1.08 at ss. What
# the hand delay leaves out mostly slows the bench's read, such as the word line's coupling
# kick on the bit line and the cell current's fall as the line drops, so the band reaches
# further above tt than below it. At tt the nearest wrong answers lie outside it. The one
# read's hand delay on BLB gives 0.87, the edge taken as edge/2 gives 0.82 and delay1 in place
# of delay0 gives 1.31. Without the edge term the ratio is 1.43 and with it subtracted 2.27.
# A factor of 2 gives 0.52 or 2.08 on the whole delay, and 0.60 or 1.64 on C or I alone.
LOW = 0.95
HIGH = 1.2

# Kit files of the lv MOS models, relative to the kit
PARAMETER_FILE = Path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
SUBCIRCUIT_FILE = Path("libs.tech/ngspice/models/sg13g2_moslv_mod.lib")
CORNER_FILE = spice.MOS_LIBRARY

# Model card behind each kit subcircuit, with rfmode=0
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# Juncap and overlap parameters that the hand calculation reads from each card
CARD_PARAMETERS = (
    "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat",
    "epsroxo", "toxovo", "lov",
)

# Instance defaults that the hand calculation reads from each subcircuit
DEFAULTS = ("w", "ng", "z1", "wmin", "pre_layout")

# Permittivity of free space in F/m, CODATA 2018
EPSILON_0 = 8.8541878128e-12

ZERO_READ = re.compile(r"^\s*meas\s+tran\s+fall_zero_\S+\s+when\s+v\((\S+?)\)\s*=\s*\S+\s+fall\s*=\s*1\b", re.IGNORECASE)
PULSE = re.compile(r"^\s*v\S*\s+(\S+)\s+0\s+pulse\s*\(([^)]*)\)", re.IGNORECASE)
CORNER_SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
CARD_ENTRY = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CheckError(ValueError):
    """An input that the check can't judge."""


@dataclass(frozen=True)
class Device:
    """A kit MOS instance with its nodes in the order drain, gate, source, bulk."""

    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class Netlist:
    """The one subcircuit of an extracted netlist."""

    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...]


@dataclass(frozen=True)
class Deck:
    """Lines of the zero reads, the word lines' rise time in s, and the kit MOS outside the array.

    Nodes carry the array's port names. In the read bench the MOS outside the array are the precharge PMOS.
    """

    zero_lines: tuple[str, ...]
    edge: float
    precharge: tuple[Device, ...]


@dataclass(frozen=True)
class Line:
    """Capacitance of one bit line in F."""

    net: str
    wiring: float
    devices: float
    precharge: float

    @property
    def total(self) -> float:
        return self.wiring + self.devices + self.precharge


@dataclass(frozen=True)
class Kit:
    """Juncap and overlap entries of the lv MOS cards, the corner's parameters and the subcircuits' defaults."""

    expressions: dict
    corner: dict
    defaults: dict


def spice_number(text: str, where: str) -> float:
    """A SPICE number such as 0.1005p or 2.88758e-15."""
    try:
        return spice.number(text, where)
    except spice.SimulationError as error:
        raise CheckError(str(error)) from error


def positive(value: float, name: str) -> float:
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{name} = {value} is not a finite positive number")
    return value


def spice_lines(path: Path) -> list[tuple[int, str]]:
    """Each statement of a SPICE file with its first line number, continuations joined, comments dropped."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    statements = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{number} continues no statement")
            first, text = statements[-1]
            statements[-1] = (first, f"{text} {stripped[1:].strip()}")
            continue
        statements.append((number, stripped))
    if not statements:
        raise CheckError(f"{path} is empty")
    return statements


def read_device(fields: list[str], where: str) -> Device:
    """A subcircuit call of a kit MOS, such as X126 BL[0] WL[4] q VSS sg13_lv_nmos w=0.15u."""
    words = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = spice_number(value, f"{where} {key}")
    if len(words) != 5:
        raise CheckError(f"{where}: {fields[0]} has {len(words) - 1} nodes where a MOS has 4")
    return Device(fields[0], tuple(words[:4]), words[4].lower(), parameters)


def read_netlist(path: Path, name: str) -> Netlist:
    """The devices and capacitors of subcircuit name; a line of any other kind fails."""
    ports, devices, capacitors = None, [], []
    for number, text in spice_lines(Path(path)):
        fields = text.split()
        where = f"{path}:{number}"
        head = fields[0].lower()

        # Take the ports of the subcircuit
        if head == ".subckt":
            if len(fields) < 2 or fields[1] != name:
                raise CheckError(f"{where}: subcircuit {fields[1] if len(fields) > 1 else ''!r} where {name} was expected")
            if ports is not None:
                raise CheckError(f"{where}: a second .subckt {name}")
            ports = tuple(fields[2:])
        elif head in (".ends", ".end"):
            continue
        elif ports is None:
            raise CheckError(f"{where}: {fields[0]} before .subckt {name}")

        # Read devices and capacitors, and pass over resistors
        elif head.startswith("x"):
            devices.append(read_device(fields, where))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise CheckError(f"{where}: capacitor {fields[0]} has {len(fields) - 1} fields where 3 were expected")
            capacitors.append(Capacitor(fields[0], fields[1], fields[2], spice_number(fields[3], where)))
        elif head.startswith("r"):
            continue
        else:
            raise CheckError(f"{where}: can't read {fields[0]}")
    if ports is None:
        raise CheckError(f"{path} has no .subckt {name}")
    return Netlist(name, ports, tuple(devices), tuple(capacitors))


def on_net(node: str, net: str) -> bool:
    """True for the net itself and for the pieces NET__something of an RC extraction."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def read_deck(path: Path, array: Netlist) -> Deck:
    """The lines of the zero reads, the word-line edge and the precharge devices, by array port."""
    statements = spice_lines(Path(path))

    # Map the bench's nets to the array's ports through its instance
    instances = [text.split() for _, text in statements if text.lower().startswith("x") and text.split()[-1] == array.name]
    if len(instances) != 1:
        raise CheckError(f"{path} calls {array.name} {len(instances)} times where once was expected")
    nets = instances[0][1:-1]
    if len(nets) != len(array.ports):
        raise CheckError(f"{path} connects {len(nets)} nets to {array.name}, which has {len(array.ports)} ports")
    ports = {net.lower(): port for net, port in zip(nets, array.ports)}

    # Find the lines that the zero reads time falling
    zero_lines = []
    for _, text in statements:
        match = ZERO_READ.match(text)
        if match:
            net = match.group(1).lower()
            if net not in ports:
                raise CheckError(f"{path} times {net}, which is no port of {array.name}")
            if ports[net] not in zero_lines:
                zero_lines.append(ports[net])
    if not zero_lines:
        raise CheckError(f"{path} times no falling line of a zero read")

    # Take the rise time of every pulsed word line
    edges = []
    for number, text in statements:
        match = PULSE.match(text)
        if match and ports.get(match.group(1).lower(), "").upper().startswith("WL"):
            arguments = match.group(2).split()
            if len(arguments) < 4:
                raise CheckError(f"{path}:{number}: pulse with no rise time")
            edges.append(spice_number(arguments[3], f"{path}:{number}"))
    if not edges:
        raise CheckError(f"{path} pulses no word line")
    if max(edges) - min(edges) > 1e-15:
        raise CheckError(f"{path}: word lines rise in {min(edges) * 1e12:g} to {max(edges) * 1e12:g} ps, where one edge was expected")

    # Gather the kit MOS outside the array, by the array port on each node
    precharge = []
    for number, text in statements:
        fields = text.split()
        if fields[0].lower().startswith("x") and fields[-1] != array.name and any(field.lower() in CARDS for field in fields):
            device = read_device(fields, f"{path}:{number}")
            precharge.append(Device(device.name, tuple(ports.get(node.lower(), node) for node in device.nodes), device.model, device.parameters))
    return Deck(tuple(zero_lines), positive(edges[0], "word-line edge"), tuple(precharge))


def evaluate(expression: str, names: dict, where: str) -> float:
    """A model-card expression of numbers, names, + - * / and brackets."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            except ZeroDivisionError as error:
                raise CheckError(f"{where}: {expression!r} divides by zero") from error
        raise CheckError(f"{where}: can't evaluate {expression!r}")

    try:
        tree = ast.parse(expression.strip().strip("'"), mode="eval")
    except SyntaxError as error:
        raise CheckError(f"{where}: can't evaluate {expression!r}") from error
    return value(tree.body)


def corner_parameters(kit: Path, process: str) -> dict:
    """The .param lines of section mos_PROCESS of the corner library, by lower-case name."""
    path = kit / CORNER_FILE
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    section, parameters = None, {}
    for line in path.read_text().splitlines():
        match = CORNER_SECTION.match(line.strip())
        if match:
            section = match.group(1).lower()
            continue
        if line.strip().lower().startswith(".endl"):
            section = None
            continue
        parameter = PARAMETER.match(line)
        if section == f"mos_{process}" and parameter:
            parameters[parameter.group(1).lower()] = spice_number(parameter.group(2), f"{path} {parameter.group(1)}")
    if not parameters:
        raise CheckError(f"{path} has no parameters in section mos_{process}")
    return parameters


def card_expressions(kit: Path, card: str) -> dict:
    """The juncap and overlap entries of one .model card, as the text of their expressions."""
    path = kit / PARAMETER_FILE
    entries = {}
    inside = False
    for _, text in spice_lines(path):
        fields = text.split()
        if fields[0].lower() == ".model":
            if inside:
                break
            inside = len(fields) > 1 and fields[1].lower() == card
            text = " ".join(fields[3:])
        if inside:
            for key, value in CARD_ENTRY.findall(text):
                entries.setdefault(key.lower(), value)
    missing = [name for name in CARD_PARAMETERS if name not in entries]
    if missing:
        raise CheckError(f"{path}: model {card} has no {', '.join(missing)}")
    return {name: entries[name] for name in CARD_PARAMETERS}


def subcircuit_defaults(kit: Path, model: str) -> dict:
    """The instance defaults of a kit subcircuit, such as z1 and wmin, from its .subckt line."""
    path = kit / SUBCIRCUIT_FILE
    for number, text in spice_lines(path):
        fields = text.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == model:
            defaults = {key.lower(): spice_number(value, f"{path}:{number} {key}") for key, value in (field.split("=", 1) for field in fields if "=" in field)}
            missing = [name for name in DEFAULTS if name not in defaults]
            if missing:
                raise CheckError(f"{path}:{number}: .subckt {model} sets no {', '.join(missing)}")
            return defaults
    raise CheckError(f"{path} has no .subckt {model}")


def read_kit(kit: Path, process: str) -> Kit:
    """The cards of both lv MOS at a process corner, each entry left as text until pre_layout is known."""
    expressions = {model: card_expressions(kit, card) for model, card in CARDS.items()}
    defaults = {model: subcircuit_defaults(kit, model) for model in CARDS}
    return Kit(expressions, corner_parameters(kit, process), defaults)


def card_values(kit: Kit, model: str, pre_layout: float) -> dict:
    """Each juncap and overlap parameter of a model as a number, at the corner and pre_layout."""
    if model not in kit.expressions:
        raise CheckError(f"no model card for {model}")
    names = {**kit.corner, "pre_layout": pre_layout}
    return {name: evaluate(expression, names, f"{CARDS[model]} {name}") for name, expression in kit.expressions[model].items()}


def junction_capacitance(card: dict, area: float, perimeter: float, width: float, bias: float) -> float:
    """Juncap2 capacitance of one drain or source at a reverse bias, in F.

    The bottom takes the area, the STI edge the perimeter and the gate edge the width.
    """
    bottom = card["cjorbot"] * area * (1 + bias / card["vbirbot"]) ** -card["pbot"]
    isolation = card["cjorsti"] * perimeter * (1 + bias / card["vbirsti"]) ** -card["psti"]
    gate = card["cjorgat"] * width * (1 + bias / card["vbirgat"]) ** -card["pgat"]
    return bottom + isolation + gate


def overlap_capacitance(card: dict, width: float) -> float:
    """Gate overlap capacitance of one drain or source, in F."""
    return card["epsroxo"] * EPSILON_0 * width * card["lov"] / card["toxovo"]


def terminal_geometry(device: Device, kit: Kit, terminal: str) -> tuple[float, float]:
    """Area and perimeter of the drain (ad, pd) or source (as, ps), the kit's defaults where unset.

    The kit draws an undivided device with each diffusion z1 long, when the instance gives none.
    """
    area_key, perimeter_key = ("ad", "pd") if terminal == "drain" else ("as", "ps")
    parameters = device.parameters
    if parameters.get(area_key, 0) > 0 and parameters.get(perimeter_key, 0) > 0:
        return parameters[area_key], parameters[perimeter_key]
    defaults = kit.defaults[device.model]
    fingers = parameters.get("ng", defaults["ng"])
    if fingers != 1:
        raise CheckError(f"{device.name}: default diffusions of ng={fingers:g} are not worked out here")
    finger = max(parameters.get("w", defaults["w"]) / fingers, defaults["wmin"])
    return finger * defaults["z1"], 2 * (finger + defaults["z1"])


def device_capacitance(devices: tuple[Device, ...], net: str, kit: Kit, supply: float) -> float:
    """Junction and overlap capacitance of every drain and source on the net at its precharged level."""
    total = 0.0
    for device in devices:
        if device.model not in kit.expressions:
            if any(on_net(node, net) for node in device.nodes):
                raise CheckError(f"{device.name} on {net} is a {device.model}, which has no card here")
            continue
        defaults = kit.defaults[device.model]
        card = card_values(kit, device.model, device.parameters.get("pre_layout", defaults["pre_layout"]))
        width = device.parameters.get("w", defaults["w"])

        # Bias each junction from its bulk rail, VSS under an NMOS and VDD under a PMOS
        bias = supply if "nmos" in device.model else 0.0
        for terminal, node in (("drain", device.nodes[0]), ("source", device.nodes[2])):
            if on_net(node, net):
                area, perimeter = terminal_geometry(device, kit, terminal)
                total += junction_capacitance(card, area, perimeter, width, bias) + overlap_capacitance(card, width)
    return total


def wiring_capacitance(netlist: Netlist, net: str) -> float:
    """Every extracted capacitor from the net or its pieces to another net, in F.

    A capacitor between two pieces of the same net moves with both plates and holds no charge.
    """
    total = 0.0
    for capacitor in netlist.capacitors:
        if on_net(capacitor.first, net) != on_net(capacitor.second, net):
            total += capacitor.value
    return total


def line_capacitance(array: Netlist, deck: Deck, kit: Kit, net: str, supply: float) -> Line:
    if not any(on_net(port, net) for port in array.ports):
        raise CheckError(f"{net} is no port of {array.name}")
    wiring = positive(wiring_capacitance(array, net), f"wiring capacitance of {net}")
    devices = positive(device_capacitance(array.devices, net, kit, supply), f"device capacitance of {net}")
    precharge = positive(device_capacitance(deck.precharge, net, kit, supply), f"precharge capacitance of {net}")
    return Line(net, wiring, devices, precharge)


def worst_line(lines: list[Line]) -> Line:
    """The line with the most capacitance, which the figure's worst read discharges."""
    if not lines:
        raise CheckError("no bit line to judge")
    return max(lines, key=lambda line: line.total)


def read_current_deck(netlist: Path, ports: tuple[str, ...], corner: bench.Corner) -> str:
    """One .op of the cell storing a zero, with every line at VDD."""
    nets = {"bl": "bl", "blb": "blb", "wl": "wl", "vdd": "vdd", "vss": "0"}
    missing = [port for port in ports if port.lower() not in nets]
    if missing or len(ports) != len(nets):
        raise CheckError(f"{netlist}: ports {' '.join(ports)} where BL BLB WL VDD VSS were expected")
    lines = [
        "Read current of one cell storing a zero",
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C",
        *spice.model_lines(corner.process),
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
        f".include {Path(netlist).resolve()}",
        "",
        "* Word line and both bit lines at the supply",
        "vdd vdd 0 {vdd}",
        "vwl wl 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        f"xcell {' '.join(nets[port.lower()] for port in ports)} {CELL}",
        "",
        "* Start from the stored zero",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
        "",
        ".control",
        "set noaskquit",
        "op",
        "let read_current = -i(vbl)",
        "let q_level = v(xcell.q)",
        "let supply = v(vdd)",
        "print read_current",
        "print q_level",
        "print supply",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_current(netlist: Path, corner: bench.Corner, folder: Path) -> float:
    """Current that the cell draws from BL while it reads a stored zero, in A."""
    cell = read_netlist(netlist, CELL)
    output = spice.run(read_current_deck(netlist, cell.ports, corner), folder, "read_current")
    printed = spice.values(output, ["read_current", "q_level", "supply"])

    # Refuse a cell that flipped during the operating point
    if printed["q_level"] >= printed["supply"] / 2:
        raise CheckError(f"Q rose to {printed['q_level']:.3f} V of {printed['supply']:.3f} V, so the cell read no zero")
    return positive(printed["read_current"], "read current")


def edge_term(edge: float) -> float:
    """Time the word line adds after its 50% point, for a linear edge, in s.

    The access device conducts little below half swing and its current grows about
    linearly to the full read current over the last half of the edge. That ramp moves
    the charge of the full current in half its length, so the line lags a step of full
    current at the 50% point by edge/2 - edge/4 = edge/4.
    """
    return edge / 4


def hand_delay(capacitance: float, current: float, edge: float) -> float:
    """Time from the word line at 50% to the line's fall of SWING, in s."""
    return capacitance * SWING / current + edge_term(edge)


def within(ratio: float, low: float = LOW, high: float = HIGH) -> bool:
    """True when signoff's figure over the hand delay lies in the band."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise CheckError(f"ratio {ratio} is not a finite positive number")
    return low <= ratio <= high


def signoff_figure(values: Path, corner: str) -> float:
    """Signoff's figure of ROW at a corner, in s."""
    figures = read_values(values)
    if (ROW, corner) not in figures:
        raise CheckError(f"{values} has no {ROW} at {corner}")
    return positive(figures[(ROW, corner)], f"{ROW} at {corner}") * 1e-12


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Compare the zero read's bit-line delay with a hand calculation")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("netlists", type=Path, help="folder of the extracted array16 and bitcell_asym")
    parser.add_argument("deck", type=Path, help="the array read bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=Path("build/proof/bitline"))
    arguments = parser.parse_args(argv)
    name = "bitline_hand_check"
    try:
        figure = signoff_figure(arguments.values, arguments.corner)
        corner = bench.read_corner(arguments.corner)

        # Read the array, the bench and the kit's cards
        array = read_netlist(arguments.netlists / f"{ARRAY}.spice", ARRAY)
        deck = read_deck(arguments.deck, array)
        kit = read_kit(spice.kit_root(), corner.process)
        print(f"{name}: {ROW} at {corner.name} on {arguments.netlists / f'{ARRAY}.spice'}, lines {' '.join(deck.zero_lines)}")

        # Weigh each zero-read line and keep the heaviest
        lines = [line_capacitance(array, deck, kit, net, corner.vdd) for net in deck.zero_lines]
        for line in lines:
            print(f"{name}: {line.net}: {line.total * 1e15:.3f} fF")
        line = worst_line(lines)

        # Run the cell's read current
        print(f"{name}: read current at {corner.name} on {arguments.netlists / f'{CELL}.spice'}")
        current = read_current(arguments.netlists / f"{CELL}.spice", corner, arguments.folder)
    except (CheckError, ReportError, spice.SimulationError, OSError, UnicodeDecodeError) as error:
        print(f"{name}: FAIL: {error}", file=sys.stderr)
        return 1

    # Print every term, then the verdict
    delay = hand_delay(line.total, current, deck.edge)
    ratio = figure / delay
    print(f"{name}: wiring C of {line.net}: {line.wiring * 1e15:.3f} fF")
    print(f"{name}: device C of {line.net}: {line.devices * 1e15:.3f} fF")
    print(f"{name}: precharge C of {line.net}: {line.precharge * 1e15:.3f} fF")
    print(f"{name}: total C of {line.net}: {line.total * 1e15:.3f} fF")
    print(f"{name}: read current: {current * 1e6:.2f} uA")
    print(f"{name}: discharge C x {SWING:g} V / I: {line.total * SWING / current * 1e12:.2f} ps")
    print(f"{name}: edge term, {deck.edge * 1e12:g} ps edge / 4: {edge_term(deck.edge) * 1e12:.2f} ps")
    print(f"{name}: hand delay: {delay * 1e12:.2f} ps")
    print(f"{name}: signoff {ROW} at {corner.name}: {figure * 1e12:.2f} ps")
    print(f"{name}: ratio signoff / hand: {ratio:.3f}, band {LOW:g} to {HIGH:g}")
    if not within(ratio):
        print(f"{name}: FAIL: {ROW} is {ratio:.3f} times the hand delay, outside {LOW:g} to {HIGH:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
