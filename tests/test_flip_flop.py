"""Master-slave flip-flop: plan, views and a schematic transient."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt
from capsa import spice
from capsa.cells.flip_flop import PORTS, FlipFlop
from capsa.study import bench
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")

# D before each rising CLK edge of the transient
PATTERN = (1, 0, 0, 1, 1, 0)
PERIOD = 2.0


@pytest.fixture(scope="module")
def drawing(frame):
    return FlipFlop(frame).draw()


def test_cell_spans_the_frame_from_the_origin(frame, drawing):
    cell = FlipFlop(frame)
    box = drawing.bbox()
    print(f"flip_flop: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, frame.width, cell.height)


def test_ports_leave_at_the_edges(frame, drawing):
    cell = FlipFlop(frame)
    ports = {port.name: port for port in drawing.ports if port.name not in ("VDD", "VSS")}
    assert ports["D"].box.bottom == 0 and ports["D"].layer == "Metal2"
    assert ports["CLK"].box.bottom == 0 and ports["CLK"].layer == "Metal3"
    for name in ("Q", "QB"):
        assert ports[name].box.top == cell.height and ports[name].layer == "Metal3"
    supplies = [port.name for port in drawing.ports if port.name in ("VDD", "VSS")]
    assert supplies == ["VSS", "VDD", "VSS", "VDD", "VSS"]


@pytest.mark.parametrize("layer, rule", [("GatPoly", "Gat.b"), ("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b"), ("Activ", "Act.b")])
def test_spacing_inside_the_cell(drawing, layer, rule):
    assert drawing.region(layer).space_check(KIT.value(rule)).is_empty()


def test_mirrored_neighbours_meet_without_spacing_errors(frame, drawing):
    for layer, rule in (("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b"), ("GatPoly", "Gat.b"), ("NWell", "NW.b")):
        region = drawing.region(layer)
        pair = region + region.transformed(kdb.Trans(kdb.Vector(2 * frame.width, 0)) * kdb.Trans.M90)
        assert pair.merged().space_check(KIT.value(rule)).is_empty(), layer


def test_metal_pieces_meet_their_area_rules(drawing):
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d"), ("Metal3", "M3.d")):
        small = [polygon for polygon in drawing.region(layer).each() if polygon.area() < KIT.value(rule)]
        assert not small, f"{layer}: {len(small)} pieces under {rule}"


def test_narrow_devices_fail(frame):
    with pytest.raises(RuleError, match="nmos_width"):
        FlipFlop(frame, nmos_width=0.2)
    with pytest.raises(RuleError, match="pmos_width"):
        FlipFlop(frame, pmos_width=0.25)


def test_spice_view(frame):
    text = FlipFlop(frame).spice()
    ports, devices = read_subckt(text)
    assert ports == PORTS
    assert len(devices) == 22
    assert not has_m_parameter(text)

    # Check the output inverter and the clock inverter
    assert devices["XP3I"]["nodes"] == ["Q", "QB", "VDD", "VDD"]
    assert devices["XN3I"]["nodes"] == ["Q", "QB", "VSS", "VSS"]
    assert devices["XP1I"]["nodes"] == ["CLKB", "CLK", "VDD", "VDD"]


def transient(frame, folder) -> dict:
    """Clock the schematic at tt with D changed 0.1 ns after each rising edge; return Q before each next edge."""
    corner = bench.read_corner("tt", bench.LIMITS)
    vdd = corner.vdd
    clock = ["0 0"]
    data = [f"0 {PATTERN[0] * vdd:g}"]
    for index in range(len(PATTERN)):
        edge = PERIOD * (index + 1)
        clock += [f"{edge}n 0", f"{edge + 0.05}n {vdd:g}", f"{edge + PERIOD / 2}n {vdd:g}", f"{edge + PERIOD / 2 + 0.05}n 0"]
        following = PATTERN[index + 1] if index + 1 < len(PATTERN) else 1 - PATTERN[index]
        data += [f"{edge + 0.1}n {PATTERN[index] * vdd:g}", f"{edge + 0.15}n {following * vdd:g}"]
    names = [f"q{index}" for index in range(len(PATTERN))] + [f"low{index}" for index in range(len(PATTERN))]
    lines = ["Flip-flop transient", *spice.model_lines(corner.process), f".temp {corner.temperature:g}"]
    lines += [FlipFlop(frame).spice(), "xff d clk q qb vdd 0 flip_flop", f"vdd vdd 0 {vdd:g}"]
    lines += [f"vclk clk 0 pwl({' '.join(clock)})", f"vd d 0 pwl({' '.join(data)})", ".control", f"tran 5p {PERIOD * (len(PATTERN) + 1)}n"]
    for index in range(len(PATTERN)):
        edge = PERIOD * (index + 1)
        lines.append(f"meas tran q{index} find v(q) at={edge + PERIOD * 0.45}n")
        lines.append(f"meas tran low{index} find v(q) at={edge + PERIOD * 0.95}n")
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines), folder, "flip_flop")
    return {name: value / vdd for name, value in spice.values(output, names).items()}


def test_schematic_captures_at_the_rising_edge_only(frame, tmp_path):
    levels = transient(frame, tmp_path)
    print("flip_flop: Q over VDD while CLK is high and before the next edge:", levels)
    for index, value in enumerate(PATTERN):
        assert abs(levels[f"q{index}"] - value) < 0.05, f"edge {index}: Q is {levels[f'q{index}']:.2f} of VDD, D was {value}"
        assert abs(levels[f"low{index}"] - value) < 0.05, f"edge {index}: Q moved while CLK was low"


def test_long_gates_leave_no_room_for_the_clock_column(frame):
    with pytest.raises(RuleError, match="wider than"):
        FlipFlop(frame, length=0.3)


def test_master_output_leaves_at_the_top_edge(frame):
    cell = FlipFlop(frame, master_output=True)
    assert cell.ports == ["D", "CLK", "Q", "QB", "Y", "VDD", "VSS"]
    port = next(port for port in cell.draw().ports if port.name == "Y")
    assert port.layer == "Metal3" and port.box.top == cell.height
    assert port.box.center().x == cell.column_x(2)
    assert f".subckt {cell.name} D CLK Q QB Y VDD VSS" in cell.spice()


def test_plain_register_keeps_its_ports(frame):
    assert FlipFlop(frame).ports == PORTS
