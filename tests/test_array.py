"""Bit-cell array generator."""

import klayout.db as kdb
import pytest

from conftest import covers
from capsa.build import make_cell
from capsa.cells.array import BitcellArray, port_names
from capsa.cells.bitcell import BitcellCore
from capsa.cells.table import load_table
from capsa.tech import RuleError

LABEL_LAYERS = ["Metal2", "Metal3"]


def core(cell: str = "bitcell_asym") -> BitcellCore:
    return BitcellCore(load_table()[cell])


def array(rows: int, columns: int, **options) -> BitcellArray:
    return BitcellArray(f"array_{rows}x{columns}", core(), rows=rows, columns=columns, **options)


@pytest.fixture(scope="module")
def small():
    generator = array(2, 2)
    return generator, generator.draw()


@pytest.fixture(scope="module")
def full():
    generator = make_cell("array16")
    return generator, generator.draw()


def labels(drawing) -> list[tuple[str, str, kdb.Point]]:
    found = []
    for layer in LABEL_LAYERS:
        texts = drawing.cell.shapes(drawing.layer_index(f"{layer}.text"))
        found += [(layer, shape.text_string, shape.text_pos) for shape in texts.each() if shape.is_text()]
    return found


# Ports

def test_port_order_of_two_by_two():
    assert port_names(2, 2) == ["BL[0]", "BLB[0]", "BL[1]", "BLB[1]", "WL[0]", "WL[1]", "VDD", "VSS"]


def test_array16_is_sixteen_rows_by_seventeen_columns(full):
    generator, _ = full
    assert (generator.rows, generator.columns) == (16, 17)
    assert generator.core.name == "bitcell_asym_core"


def test_spice_ports_follow_port_order(full):
    generator, _ = full
    header = [line for line in generator.spice().splitlines() if line.startswith(".subckt array16 ")]
    assert len(header) == 1
    assert header[0].split()[2:] == port_names(16, 17)
    assert header[0].split()[2:36:2] == [f"BL[{column}]" for column in range(17)]
    assert header[0].split()[-18:-2] == [f"WL[{row}]" for row in range(16)]


def test_spice_places_one_core_per_row_and_column(full):
    generator, _ = full
    instances = [line.split() for line in generator.spice().splitlines() if line.startswith("Xrow")]
    assert len(instances) == 16 * 17
    assert len({fields[0] for fields in instances}) == len(instances)

    # Check the nets of one corner cell
    corner = [fields for fields in instances if fields[0] == "Xrow15_column16"][0]
    assert corner[1:] == ["BL[16]", "BLB[16]", "WL[15]", "VDD", "VSS", "bitcell_asym_core"]


@pytest.mark.parametrize("fixture", ["small", "full"])
def test_every_port_is_labelled_once_on_drawn_metal(fixture, request):
    generator, drawing = request.getfixturevalue(fixture)
    found = labels(drawing)
    assert sorted(name for _, name, _ in found) == sorted(generator.ports)

    # Check each label sits on its metal inside its port box
    for layer, name, position in found:
        assert covers(drawing.region(layer), position), f"{name} at {position} is off {layer}"
        boxes = [port.box for port in drawing.ports if port.name == name and port.layer == layer]
        assert any(box.contains(position) for box in boxes), name


def test_bit_lines_are_labelled_at_the_bottom_and_word_lines_at_the_left(small):
    generator, drawing = small
    for port in drawing.ports:
        if port.name.startswith("BL"):
            assert port.box.bottom == 0, port.name
        if port.name.startswith("WL"):
            assert port.box.left == 0, port.name


# Placement

def test_odd_columns_are_mirrored(small):
    generator, drawing = small
    width = generator.plan.width
    mirrored = {}
    for instance in drawing.cell.each_inst():
        if instance.cell.name == generator.core.name:
            column = instance.bbox().center().x // width
            mirrored.setdefault(column, set()).add(instance.trans.is_mirror())
    assert mirrored == {0: {False}, 1: {True}}


def test_mirrored_edge_pads_align(small):
    generator, drawing = small
    width = generator.plan.width
    metal = drawing.region("Metal2")

    # Reflect the Metal2 near the shared edge about it
    band = kdb.Region(kdb.Box(width - 500, 0, width + 500, generator.bus_bottom))
    near = metal & band
    reflected = near.transformed(kdb.Trans(kdb.Vector(2 * width, 0)) * kdb.Trans.M90)
    assert not near.is_empty()
    assert (near ^ reflected).is_empty()


def test_word_lines_meet_at_the_shared_edge(small):
    generator, drawing = small
    width = generator.plan.width
    plan = generator.plan
    wires = drawing.region("Metal3")
    for row in range(generator.rows):
        y = generator.row_bottom(row) + plan.wl_right
        assert covers(wires, kdb.Point(width - 10, y)) and covers(wires, kdb.Point(width + 10, y)), row


def test_strap_below_the_first_row_and_above_each_pair():
    generator = array(5, 2)
    assert generator.strap_rows() == [0, 2, 4, 5]
    drawing = generator.draw()
    straps = [instance for instance in drawing.cell.each_inst() if instance.cell.name == generator.strap.name]
    assert len(straps) == 4 * 2

    # Check rows and straps tile without gaps or overlaps
    spans = [(generator.strap_bottom(index), generator.strap.height) for index in range(4)]
    spans += [(generator.row_bottom(row), generator.plan.height) for row in range(5)]
    spans.sort()
    for (bottom, height), (next_bottom, _) in zip(spans, spans[1:]):
        assert bottom + height == next_bottom


def test_bus_joins_every_vdd_line(small):
    generator, drawing = small
    vias = drawing.region("Via2") & kdb.Region(kdb.Box(0, generator.bus_bottom, 2 * generator.plan.width, generator.top))
    centres = sorted(polygon.bbox().center().x for polygon in vias.each())
    assert centres == [generator.column_x(column, generator.plan.centre) for column in range(2)]


def test_bus_clears_the_top_strap_by_the_wide_line_space(small):
    generator, drawing = small
    strap_top = generator.strap_bottom(len(generator.strap_rows()) - 1) + generator.strap.height
    assert generator.bus_bottom - strap_top >= generator.rule("M3.e")


def test_array16_box(full):
    generator, drawing = full
    plan = generator.plan
    assert drawing.bbox().width() >= 17 * plan.width
    assert drawing.bbox().height() >= 16 * plan.height + 9 * generator.strap.height


# Bad parameters

@pytest.mark.parametrize("rows, columns", [(0, 17), (16, 0), (-1, 2), (2, -3)])
def test_count_under_one_raises(rows, columns):
    with pytest.raises(RuleError, match="rows|columns"):
        array(rows, columns)


@pytest.mark.parametrize("rows, columns", [(2.5, 2), (2, "3"), (True, 2), (2, None)])
def test_count_that_is_no_whole_number_raises(rows, columns):
    with pytest.raises(RuleError, match="whole number"):
        array(rows, columns)


def test_strap_spacing_past_lu_b_raises():
    with pytest.raises(RuleError, match="LU.b"):
        array(32, 2, rows_per_strap=16)


def test_strap_spacing_just_within_lu_b_passes():
    generator = array(2, 2)
    limit = generator.rule("LU.b")
    most = max(count for count in range(1, 40) if (count * generator.plan.height + 1) // 2 + generator.strap.height <= limit)
    array(2, 2, rows_per_strap=most)
    with pytest.raises(RuleError, match="LU.b"):
        array(2, 2, rows_per_strap=most + 1)


def test_bus_under_m3_a_raises():
    with pytest.raises(RuleError, match="bus_width"):
        array(2, 2, bus_width=0.19)


# Wired columns of the dummy column

def dummy() -> BitcellArray:
    return make_cell("array_dummy")


def test_dummy_array_wires_its_reference_and_timing_columns():
    text = dummy().spice()
    instances = [line.split() for line in text.splitlines() if line.startswith("Xrow")]
    cores = {(int(parts[0].split("_column")[1]), parts[-1]) for parts in instances}
    print(f"array_dummy: {len(instances)} cores, columns {sorted(cores)}")
    assert cores == {(0, "bitcell_asym_core_zero"), (1, "bitcell_asym_core_one")}
    assert len(instances) == 32
    assert ".subckt bitcell_asym_core_zero" in text and ".subckt bitcell_asym_core_one" in text


def test_wired_entries_must_match_the_columns():
    core = BitcellCore(load_table()["bitcell_asym"])
    with pytest.raises(RuleError, match="wired has 1 entries for 2 columns"):
        BitcellArray("bad", core, rows=2, columns=2, wired=("zero",))


def test_unwired_array_draws_one_core():
    core = BitcellCore(load_table()["bitcell_asym"])
    array = BitcellArray("plain", core, rows=2, columns=3)
    assert [part.name for part in array.cores] == ["bitcell_asym_core"]


def test_wired_array_keeps_the_plain_array_box():
    core = BitcellCore(load_table()["bitcell_asym"])
    plain = BitcellArray("plain", core, rows=16, columns=2).draw().bbox()
    assert dummy().draw().bbox() == plain
