"""Sizing table reader."""

import pytest

from conftest import CASES
from capsa.cells.table import SizingError, load_table

BROKEN = CASES / "sizing"


def test_committed_table_loads_both_cells():
    table = load_table()
    assert set(table) == {"bitcell_sym", "bitcell_asym"}


@pytest.mark.parametrize("cell, status", [("bitcell_sym", "frozen"), ("bitcell_asym", "final")])
def test_committed_cell_has_six_devices_and_its_status(cell, status):
    sizing = load_table()[cell]
    assert set(sizing.devices) == {"PUL", "PUR", "PDL", "PDR", "PGL", "PGR"}
    assert sizing.status == status


def test_missing_file_raises(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        load_table(tmp_path / "absent.toml")


# Each broken table and a phrase that its message must hold
@pytest.mark.parametrize(
    "name, phrase",
    [
        ("garbled", "can't be read"),
        ("missing_device", "no entry for PGR"),
        ("wrong_type", "PDL] must be a sg13_lv_nmos"),
        ("string_width", "PGL] w must be a positive number"),
        ("negative_length", "PDR] l must be a positive number"),
        ("unknown_cell_key", "unknown keys notes"),
        ("unknown_device_key", "PGL] needs exactly device, w and l"),
        ("nan_width", "PGL] w must be a positive number"),
        ("inf_length", "PDR] l must be a positive number"),
    ],
)
def test_broken_table_raises(name, phrase):
    path = BROKEN / f"{name}.toml"
    assert path.read_text().startswith("# ")
    with pytest.raises(SizingError) as error:
        load_table(path)
    assert phrase in str(error.value)
