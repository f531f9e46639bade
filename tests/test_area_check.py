"""Area check of signoff's cell figure against the hand calculation."""

import json

import pytest

from conftest import load_script
from capsa.build import make_cell
from capsa.cells.array import BitcellArray
from capsa.cells.bitcell import Bitcell
from capsa.cells.table import load_table

area_check = load_script("area_check")
TOLERANCE = area_check.TOLERANCE

# Areas of the fake hand calculation, in um2
HAND = {"bitcell_sym": 7.0, "bitcell_asym": 9.0}


def fake_hand(cell: str) -> float:
    return HAND[cell]


def report(folder, figures: dict):
    path = folder / "report.json"
    path.write_text(json.dumps({"figures": {f"{cell}.area_um2": value for cell, value in figures.items()}}))
    return path


# Compare

@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_compare_just_inside_tolerance(sign):
    assert area_check.compare(10.0 * (1 + sign * 0.98 * TOLERANCE), 10.0)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_compare_just_past_tolerance(sign):
    assert not area_check.compare(10.0 * (1 + sign * 1.02 * TOLERANCE), 10.0)


# Check against a report

def test_check_agreeing_figure_passes(tmp_path):
    path = report(tmp_path, {"bitcell_sym": 7.0})
    assert area_check.check(path, ["bitcell_sym"], hand=fake_hand) == []


@pytest.mark.parametrize("factor", [1.01, 0.99], ids=["1%-above", "1%-below"])
def test_check_figure_one_percent_off_fails(tmp_path, factor):
    path = report(tmp_path, {"bitcell_sym": 7.0 * factor})
    failures = area_check.check(path, ["bitcell_sym"], hand=fake_hand)
    assert len(failures) == 1 and "bitcell_sym" in failures[0]


def test_check_missing_report_raises(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        area_check.check(tmp_path / "absent.json", ["bitcell_sym"], hand=fake_hand)


@pytest.mark.parametrize(
    "text",
    [
        pytest.param("figures: none\n", id="not-json"),
        pytest.param(json.dumps({"checks": {}}), id="no-figures"),
        pytest.param(json.dumps({"figures": ["bitcell_sym.area_um2", 7.0]}), id="figures-not-a-table"),
    ],
)
def test_check_unreadable_report_raises(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        area_check.check(path, ["bitcell_sym"], hand=fake_hand)


@pytest.mark.parametrize("value", ["7.0", None, True], ids=["string", "absent", "boolean"])
def test_check_figure_not_a_number_fails(tmp_path, value):
    figures = {} if value is None else {"bitcell_sym": value}
    failures = area_check.check(report(tmp_path, figures), ["bitcell_sym"], hand=fake_hand)
    assert len(failures) == 1 and "bitcell_sym" in failures[0]


@pytest.mark.parametrize("cells", [["bitcell_sym", "bitcell_asym"], ["bitcell_asym", "bitcell_sym"]], ids=["sym-first", "asym-first"])
@pytest.mark.parametrize("failing", ["bitcell_sym", "bitcell_asym"])
def test_check_reports_failing_cell_in_either_order(tmp_path, cells, failing):
    # Set one cell 0.3% off, the other 1% off
    figures = {cell: HAND[cell] * (1.01 if cell == failing else 1.003) for cell in cells}
    failures = area_check.check(report(tmp_path, figures), cells, hand=fake_hand)
    assert len(failures) == 1
    assert failures[0].startswith(f"{failing}.area_um2")


# Hand calculation

def test_hand_area_of_sym_matches_hand_sum():
    cell = Bitcell(load_table()["bitcell_sym"])
    plan, strap = cell.core.plan(), cell.strap
    width, core_height, strap_height = plan.width, plan.height, strap.height

    # Take each well overhang from the drawn NWell past its own pitch
    below = max(0, -cell.core.draw().region("NWell").bbox().bottom)
    above = max(0, strap.draw().region("NWell").bbox().top - strap_height)
    assert below > 0 and above > 0

    hand_sum = width * (below + core_height + strap_height + above) / 1e6
    assert area_check.hand_area_um2("bitcell_sym") == pytest.approx(hand_sum, rel=1e-9)


@pytest.mark.parametrize("cell", ["bitcell_sym", "bitcell_asym"])
def test_hand_area_matches_drawn_box(cell):
    box = Bitcell(load_table()[cell]).draw().bbox()
    assert area_check.hand_area_um2(cell) == pytest.approx(box.width() * box.height() / 1e6, rel=1e-9)


def test_hand_area_of_array16_matches_drawn_box():
    box = make_cell("array16").draw().bbox()
    assert area_check.hand_area_um2("array16") == pytest.approx(box.width() * box.height() / 1e6, rel=1e-9)


def test_hand_area_of_array16_counts_nine_straps():
    array = make_cell("array16")
    one_strap = array.columns * array.core.plan().width * array.strap.height / 1e6
    fewer = BitcellArray("array16", array.core, rows=16, columns=17, rows_per_strap=4)
    assert area_check.hand_area_um2("array16") - area_check.hand_array_area_um2(fewer) == pytest.approx(4 * one_strap, rel=1e-9)
