"""Sense stack: ports, amplifiers, bit lines through the stack and DOUT at the bottom edge."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt
from capsa.cells.sense_stack import PORTS, SenseStack
from capsa.cells.write_driver import WriteDriver


@pytest.fixture(scope="module")
def stack(frame) -> SenseStack:
    return SenseStack(frame)


@pytest.fixture(scope="module")
def drawing(stack):
    return stack.draw()


def ports_of(drawing) -> dict:
    ports = {}
    for port in drawing.ports:
        ports.setdefault(port.name, []).append(port)
    return ports


def covered(drawing, layer: str, x: int, bottom: int, top: int) -> bool:
    """Whether a line one minimum width wide stands on a layer at x from bottom to top."""
    half = drawing.kit.value(f"M{layer[-1]}.a") // 2
    line = kdb.Region(kdb.Box(x - half, bottom, x + half, top))
    return (line - drawing.region(layer)).is_empty()


def test_cell_spans_the_pair_from_the_origin(frame, stack, drawing):
    box = drawing.bbox()
    print(f"sense_stack: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 2 * frame.width, stack.height)


def test_every_port_is_drawn(drawing):
    ports = ports_of(drawing)
    print(f"sense_stack: ports {', '.join(ports)}")
    assert set(ports) == set(PORTS)


def test_shared_lines_are_labelled_at_both_amplifiers(frame, drawing):
    ports = ports_of(drawing)
    for name in ("D", "DB", "SE"):
        pieces = ports[name]
        assert len(pieces) == 2 and len({piece.box.bottom for piece in pieces}) == 2, name
        for piece in pieces:
            assert piece.layer == "Metal3" and (piece.box.left, piece.box.right) == (0, 2 * frame.width), name
    assert len(ports["VDD"]) == 2 and len(ports["VSS"]) == 2


def test_both_amplifiers_are_placed(stack, drawing):
    amplifier = drawing.layout.cell_by_name(stack.amplifier.name)
    placed = [instance for instance in drawing.cell.each_inst() if instance.cell_index == amplifier]
    print(f"sense_stack: {len(placed)} instances of {stack.amplifier.name}")
    assert len(placed) == 2
    assert sorted(instance.trans.is_mirror() for instance in placed) == [False, True]


def test_lower_amplifier_reads_the_odd_columns_bit_lines(stack):
    amplifier = stack.amplifier.draw()
    transform = stack.amplifier_transform(1)
    inputs = {port.name: port.box.transformed(transform).center().x for port in amplifier.ports if port.name in ("BL", "BLB")}
    assert inputs == {"BL": stack.bit_lines(1)["BL[1]"], "BLB": stack.bit_lines(1)["BLB[1]"]}


def test_bit_lines_run_unbroken_from_the_top_edge_to_the_bottom_edge(stack, drawing):
    plan = stack.plan()
    reach = stack.pad_reach
    for column in (0, 1):
        for name, x in stack.bit_lines(column).items():
            print(f"sense_stack: {name} at {x} nm checked from 0 to {plan['height']} nm")
            assert covered(drawing, "Metal2", x, 0, plan["bottom_vias"]), f"{name}: Metal2 broken at the bottom edge"
            assert covered(drawing, "Metal4", x, plan["bottom_vias"], plan["top_vias"]), f"{name}: Metal4 broken"
            assert covered(drawing, "Metal2", x, plan["top_vias"], plan["height"]), f"{name}: Metal2 broken at the top edge"
            for y in (plan["bottom_vias"], plan["top_vias"]):
                assert covered(drawing, "Metal3", x, y - reach, y + reach), f"{name}: no Metal3 pad at {y} nm"
                for via in ("Via2", "Via3"):
                    assert drawing.region(via).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"{name}: no {via} at {y} nm"


def test_bit_lines_leave_both_edges_as_ports(stack, drawing):
    ports = ports_of(drawing)
    for column in (0, 1):
        for name, x in stack.bit_lines(column).items():
            edges = sorted((piece.box.bottom, piece.box.top) for piece in ports[name])
            assert all(piece.layer == "Metal2" and piece.box.center().x == x for piece in ports[name])
            assert edges[0][0] == 0 and edges[-1][1] == stack.height, name


def test_dout_leaves_the_bottom_edge_on_metal4_clear_of_the_driver_strap(frame, stack, drawing):
    ports = ports_of(drawing)
    strap = WriteDriver(frame).register.column_x(3)
    half, space = frame.tech.value("M4.a") // 2, frame.tech.value("M4.b")
    for column in (0, 1):
        (port,) = ports[f"DOUT[{column}]"]
        centre = port.box.center().x
        print(f"sense_stack: DOUT[{column}] on Metal4 at {centre} nm")
        assert port.layer == "Metal4" and port.box.bottom == 0 and centre == stack.dout(column)
        assert covered(drawing, "Metal4", centre, 0, port.box.top)
        for x in (strap, 2 * frame.width - strap):
            assert abs(centre - x) >= 2 * half + space, f"DOUT[{column}] meets the driver's strap at {x} nm"


def test_metal4_lines_keep_their_spacing(drawing):
    metal4 = drawing.region("Metal4")
    assert metal4.count() == 6
    assert metal4.space_check(drawing.kit.value("M4.b")).is_empty()


def test_spice_view_holds_two_amplifiers(stack):
    text = stack.spice()
    top = text[text.index(f"* SPICE view of {stack.name},"):]
    ports, devices = read_subckt(top)
    assert ports == PORTS
    print(f"sense_stack: instances {', '.join(devices)}")
    assert devices["XUPPER"]["nodes"] == ["BL[0]", "BLB[0]", "D", "DB", "SE", "DOUT[0]", "VDD", "VSS"]
    assert devices["XLOWER"]["nodes"] == ["BL[1]", "BLB[1]", "D", "DB", "SE", "DOUT[1]", "VDD", "VSS"]
    assert f".subckt {stack.amplifier.name} " in text
    assert not has_m_parameter(text)


def test_inner_amplifier_does_not_take_the_signed_off_name(stack):
    assert "sense_amp" not in {part.name for part in stack.parts()}
