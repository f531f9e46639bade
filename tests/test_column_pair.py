"""Two mirrored columns with their periphery."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter
from capsa.cells.bitcell import BitcellCore
from capsa.cells.column_pair import ColumnPair
from capsa.cells.table import load_table
from capsa.tech import RuleError


@pytest.fixture(scope="module")
def pair() -> ColumnPair:
    return ColumnPair("sample_column_pair", BitcellCore(load_table()["bitcell_asym"]))


def test_odd_column_count_fails():
    with pytest.raises(RuleError, match="columns = 3"):
        ColumnPair("three", BitcellCore(load_table()["bitcell_asym"]), columns=3)


def test_ports(pair):
    assert pair.ports == ["WL[0]", "WL[1]", "WL[2]", "WL[3]", "DIN[0]", "DIN[1]", "PCHB", "CLK", "WEN", "VDD", "VSS"]
    names = {port.name for port in pair.draw().ports}
    assert names == set(pair.ports)


def test_bit_lines_run_unbroken_from_the_driver_into_the_array(pair):
    drawing = pair.draw()
    metal2 = drawing.region("Metal2")
    frame = pair.frame
    top = pair.write_driver.height + pair.precharge.height + 100
    print(f"sample_column_pair: bit lines checked from the driver's row to {top} nm, inside the array's strap")
    for column in range(pair.columns):
        transform = pair.column_transform(column, 0)
        for x in (frame.bitline, frame.bitline_bar):
            centre = transform.trans(kdb.Point(x, 0)).x
            line = kdb.Region(kdb.Box(centre - 100, pair.write_driver.row_y, centre + 100, top))
            assert (line - metal2).is_empty(), f"column {column}: the line at {centre} nm is broken"


def test_din_of_each_column_is_its_own_port(pair):
    ports = {port.name: port.box for port in pair.draw().ports}
    assert ports["DIN[0]"].center().x < pair.frame.width < ports["DIN[1]"].center().x


def test_spice_view_holds_every_child(pair):
    text = pair.spice()
    for name in (pair.write_driver.register.name, pair.write_driver.name, pair.precharge.name, pair.array.name):
        assert f".subckt {name} " in text
    assert not has_m_parameter(text)


def test_inner_cells_do_not_take_the_signed_off_cells_names(pair):
    names = {part.name for part in pair.parts()}
    assert not names & {"flip_flop", "precharge", "write_driver"}
