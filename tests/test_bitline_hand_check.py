"""Bit-line hand check: signoff's zero-read delay against C x 0.1 V / I and the edge term."""

import shutil

import pytest

from conftest import CASES, REPO, load_script
from capsa import spice

check = load_script("bitline_hand_check")
BITLINE = CASES / "bitline"

# Juncap and overlap entries of sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib, at tt and pre_layout=0
NMOS = {
    "cjorbot": 0.00097636, "cjorsti": 2.5279e-11, "cjorgat": 3e-11,
    "vbirbot": 0.70829, "vbirsti": 0.79368, "vbirgat": 2.0,
    "pbot": 0.31309, "psti": 0.27362, "pgat": 0.5424,
    "epsroxo": 3.9, "toxovo": 2.2404e-09, "lov": 2.9423e-08 - 9e-09,
}

# Terms of the tt run on the extracted array16, in F, A and s
LINE = 16.140e-15
CURRENT = 47.79e-6
EDGE = 50e-12
FIGURE = 48.2e-12

# The one read's terms of the same run, on BLB[1] with the current drawn from BLB
ONE_LINE = 14.588e-15
ONE_CURRENT = 34.07e-6
ONE_FIGURE = 60.8285e-12


@pytest.fixture(scope="module")
def kit():
    return check.read_kit(spice.kit_root(), "tt")


def small_array(folder: str = "netlists"):
    return check.read_netlist(BITLINE / folder / "array16.spice", "array16")


def netlists(tmp_path, array=BITLINE / "netlists" / "array16.spice", cell=REPO / "views" / "bitcell_asym.spice"):
    """A netlist folder with an array and a cell, as signoff's netlists folder holds them."""
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(array, folder / "array16.spice")
    shutil.copy(cell, folder / "bitcell_asym.spice")
    return folder


def values(tmp_path, figure_ps: float):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\narray_bitline_delay0,tt,{figure_ps:.6g},ps,layout\n")
    return path


def run(values, netlists, deck, tmp_path) -> int:
    return check.main([str(values), str(netlists), str(deck), "--folder", str(tmp_path / "run")])


# Band

@pytest.mark.parametrize("ratio", [check.LOW * 1.001, check.HIGH * 0.999], ids=["low", "high"])
def test_ratio_just_inside_each_edge_passes(ratio):
    assert check.within(ratio)


@pytest.mark.parametrize("ratio", [check.LOW * 0.999, check.HIGH * 1.001], ids=["low", "high"])
def test_ratio_just_outside_each_edge_fails(ratio):
    assert not check.within(ratio)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf")])
def test_ratio_that_is_no_positive_number_fails(ratio):
    with pytest.raises(check.CheckError):
        check.within(ratio)


def test_tt_run_lies_in_the_band():
    assert check.within(FIGURE / check.hand_delay(LINE, CURRENT, EDGE))


@pytest.mark.parametrize(
    "figure, hand",
    [
        (FIGURE, 2 * check.hand_delay(LINE, CURRENT, EDGE)),
        (FIGURE, check.hand_delay(LINE, CURRENT, EDGE) / 2),
        (FIGURE, check.hand_delay(2 * LINE, CURRENT, EDGE)),
        (FIGURE, check.hand_delay(LINE, 2 * CURRENT, EDGE)),
        (FIGURE, check.hand_delay(ONE_LINE, ONE_CURRENT, EDGE)),
        (ONE_FIGURE, check.hand_delay(LINE, CURRENT, EDGE)),
        (FIGURE, LINE * check.SWING / CURRENT),
        (FIGURE, LINE * check.SWING / CURRENT - EDGE / 4),
        (FIGURE, LINE * check.SWING / CURRENT + EDGE / 2),
    ],
    ids=["hand doubled", "hand halved", "C doubled", "I doubled", "BLB line", "delay1 figure", "no edge", "edge subtracted", "edge over 2"],
)
def test_wrong_answers_at_tt_fall_outside_the_band(figure, hand):
    assert not check.within(figure / hand)


def test_hand_delay_adds_the_discharge_and_a_quarter_edge():
    assert check.hand_delay(LINE, CURRENT, EDGE) == pytest.approx(LINE * 0.1 / CURRENT + 12.5e-12)


# Device capacitance

def test_junction_against_a_number_worked_by_hand():
    # Access device drain: AB 0.1005 um2, LS 1.34 um, LG 0.15 um, at 1.2 V
    # Bottom 0.00097636 x 1.005e-13 x (1 + 1.2/0.70829)^-0.31309 = 9.8124e-17 x 0.73323 = 7.1947e-17
    # STI edge 2.5279e-11 x 1.34e-6 x (1 + 1.2/0.79368)^-0.27362 = 3.3874e-17 x 0.77726 = 2.6329e-17
    # Gate edge 3e-11 x 0.15e-6 x (1 + 1.2/2)^-0.5424 = 4.5e-18 x 0.77500 = 3.4875e-18
    assert check.junction_capacitance(NMOS, 0.1005e-12, 1.34e-6, 0.15e-6, 1.2) == pytest.approx(1.0176e-16, rel=2e-4)


def test_junction_at_zero_bias_is_the_sum_of_its_zero_bias_parts():
    expected = 0.00097636 * 0.34e-12 + 2.5279e-11 * 2.68e-6 + 3e-11 * 1e-6
    assert check.junction_capacitance(NMOS, 0.34e-12, 2.68e-6, 1e-6, 0.0) == pytest.approx(expected, rel=1e-12)


def test_overlap_against_a_number_worked_by_hand():
    # 3.9 x 8.8542e-12 F/m x 0.15 um x 20.423 nm / 2.2404 nm = 4.7217e-17 F
    assert check.overlap_capacitance(NMOS, 0.15e-6) == pytest.approx(4.7217e-17, rel=2e-4)


def test_kit_cards_are_read_at_the_corner(kit):
    assert check.card_values(kit, "sg13_lv_nmos", 0) == pytest.approx(NMOS, rel=1e-12)
    pmos = check.card_values(kit, "sg13_lv_pmos", 1)
    assert pmos["lov"] == pytest.approx(2.5254e-08)
    assert pmos["cjorbot"] == pytest.approx(0.00086306)
    slow = check.card_values(check.read_kit(spice.kit_root(), "ss"), "sg13_lv_nmos", 0)
    assert slow["cjorbot"] == pytest.approx(1.08 * NMOS["cjorbot"])


def test_precharge_device_takes_the_kit_default_diffusion(kit):
    deck = check.read_deck(BITLINE / "deck.sp", small_array())
    device = next(device for device in deck.precharge if device.nodes[0] == "BL[0]")
    area, perimeter = check.terminal_geometry(device, kit, "drain")
    assert area == pytest.approx(1e-6 * 0.34e-6)
    assert perimeter == pytest.approx(2 * (1e-6 + 0.34e-6))


def test_line_adds_each_access_device_and_its_precharge(kit):
    array = small_array()
    deck = check.read_deck(BITLINE / "deck.sp", array)
    line = check.line_capacitance(array, deck, kit, "BL[0]", 1.2)
    access = check.junction_capacitance(NMOS, 0.1005e-12, 1.34e-6, 0.15e-6, 1.2) + check.overlap_capacitance(NMOS, 0.15e-6)
    assert line.devices == pytest.approx(2 * access)
    assert 0.5e-15 < line.precharge < 1.5e-15


# Wiring capacitance

def test_wiring_counts_every_capacitor_on_the_line():
    array = small_array()
    assert check.wiring_capacitance(array, "BL[0]") == pytest.approx(1.6e-15)
    assert check.wiring_capacitance(array, "BL[1]") == pytest.approx(3.25e-15)


def test_rc_pieces_are_counted(kit):
    # Pieces of BL[0] to other nets, but not the capacitor between two of its pieces
    array = small_array("rc")
    assert check.wiring_capacitance(array, "BL[0]") == pytest.approx(1.875e-15)
    assert check.wiring_capacitance(array, "BLB[0]") == pytest.approx(2.125e-15)
    access = check.junction_capacitance(NMOS, 0.1005e-12, 1.34e-6, 0.15e-6, 1.2) + check.overlap_capacitance(NMOS, 0.15e-6)
    assert check.device_capacitance(array.devices, "BL[0]", kit, 1.2) == pytest.approx(access)


@pytest.mark.parametrize("deck", ["deck.sp", "deck_reversed.sp"])
def test_greater_line_is_taken_in_either_order(kit, deck):
    array = small_array()
    read = check.read_deck(BITLINE / deck, array)
    lines = [check.line_capacitance(array, read, kit, net, 1.2) for net in read.zero_lines]
    assert check.worst_line(lines).net == "BL[1]"
    assert check.worst_line(list(reversed(lines))).net == "BL[1]"


def test_line_that_is_no_port_fails(kit):
    array = small_array()
    deck = check.read_deck(BITLINE / "deck.sp", array)
    with pytest.raises(check.CheckError, match="no port"):
        check.line_capacitance(array, deck, kit, "BL[7]", 1.2)


def test_line_without_capacitors_fails(kit):
    array = small_array()
    deck = check.read_deck(BITLINE / "deck.sp", array)
    with pytest.raises(check.CheckError, match="wiring capacitance"):
        check.line_capacitance(array, deck, kit, "WL[1]", 1.2)


# Bench

def test_read_bench_gives_the_zero_lines_edge_and_precharge():
    ports = [f"{line}[{column}]" for column in range(17) for line in ("BL", "BLB")]
    ports += [f"WL[{row}]" for row in range(16)] + ["VDD", "VSS"]
    array = check.Netlist("array16", tuple(ports), (), ())
    deck = check.read_deck(REPO / "benches" / "array_read.sp", array)
    assert deck.zero_lines == ("BL[0]", "BL[16]")
    assert deck.edge == pytest.approx(50e-12)
    assert len(deck.precharge) == 34
    assert {device.nodes[0] for device in deck.precharge} == set(ports[:34])


@pytest.mark.parametrize("text", ["0.1005p", "55.5f", "1.34u", "2.88758e-15", "1meg"])
def test_spice_numbers_are_read(text):
    expected = {"0.1005p": 0.1005e-12, "55.5f": 55.5e-15, "1.34u": 1.34e-6, "2.88758e-15": 2.88758e-15, "1meg": 1e6}
    assert check.spice_number(text, "test") == pytest.approx(expected[text])


@pytest.mark.parametrize("text", ["many", "nan", "1e400", ""])
def test_garbled_or_infinite_numbers_fail(text):
    with pytest.raises(check.CheckError):
        check.spice_number(text, "test")


# Failures of the whole check

def fail_with_one_line(capsys, code: int) -> str:
    assert code == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("bitline_hand_check: FAIL:")
    return lines[0]


@pytest.mark.parametrize(
    "name, reason",
    [
        ("values_garbled.csv", "no number"),
        ("values_no_tt.csv", "has no array_bitline_delay0 at tt"),
        ("values_zero.csv", "not a finite positive number"),
        ("missing.csv", "is missing"),
        ("empty.csv", "no header"),
    ],
)
def test_missing_garbled_or_empty_values_fail(tmp_path, capsys, name, reason):
    path = BITLINE / name
    if name == "empty.csv":
        path = tmp_path / name
        path.write_text("")
    elif name == "missing.csv":
        path = tmp_path / name
    assert reason in fail_with_one_line(capsys, run(path, netlists(tmp_path), BITLINE / "deck.sp", tmp_path))


@pytest.mark.parametrize(
    "name, reason",
    [
        ("garbled", "'many' is not a number"),
        ("missing", "array16.spice is missing"),
        ("empty", "array16.spice is empty"),
        ("missing cell", "bitcell_asym.spice is missing"),
    ],
)
def test_missing_garbled_or_empty_netlist_fails(tmp_path, capsys, name, reason):
    folder = netlists(tmp_path)
    if name == "garbled":
        shutil.copy(BITLINE / "garbled" / "array16.spice", folder / "array16.spice")
    elif name == "missing":
        (folder / "array16.spice").unlink()
    elif name == "empty":
        (folder / "array16.spice").write_text("")
    else:
        (folder / "bitcell_asym.spice").unlink()
    assert reason in fail_with_one_line(capsys, run(BITLINE / "values.csv", folder, BITLINE / "deck.sp", tmp_path))


@pytest.mark.parametrize(
    "name, reason",
    [
        ("deck_rising.sp", "times no falling line of a zero read"),
        ("deck_no_array.sp", "calls array16 0 times"),
        ("missing.sp", "is missing"),
        ("empty.sp", "is empty"),
    ],
)
def test_missing_garbled_or_empty_deck_fails(tmp_path, capsys, name, reason):
    path = BITLINE / name
    if name == "empty.sp":
        path = tmp_path / name
        path.write_text("")
    elif name == "missing.sp":
        path = tmp_path / name
    assert reason in fail_with_one_line(capsys, run(BITLINE / "values.csv", netlists(tmp_path), path, tmp_path))


def test_cell_that_loses_the_zero_fails(tmp_path, capsys):
    folder = netlists(tmp_path, cell=BITLINE / "upset" / "bitcell_asym.spice")
    assert "Q rose" in fail_with_one_line(capsys, run(BITLINE / "values.csv", folder, BITLINE / "deck.sp", tmp_path))


def test_failed_ngspice_run_fails(tmp_path, capsys):
    folder = netlists(tmp_path, cell=BITLINE / "broken" / "bitcell_asym.spice")
    assert "failed with exit code" in fail_with_one_line(capsys, run(BITLINE / "values.csv", folder, BITLINE / "deck.sp", tmp_path))


# End to end on the schematic cell

def test_figure_in_and_out_of_the_band_on_the_schematic_cell(tmp_path, capsys, kit):
    folder = netlists(tmp_path)
    array = small_array()
    deck = check.read_deck(BITLINE / "deck.sp", array)
    line = check.worst_line([check.line_capacitance(array, deck, kit, net, 1.2) for net in deck.zero_lines])
    current = check.read_current(folder / "bitcell_asym.spice", check.bench.read_corner("tt"), tmp_path / "current")
    hand = check.hand_delay(line.total, current, deck.edge)
    print(f"hand delay of the small array: {hand * 1e12:.2f} ps from {line.total * 1e15:.3f} fF and {current * 1e6:.2f} uA")

    # Pass a figure inside the band, then fail one above it
    assert run(values(tmp_path, 1.05 * hand * 1e12), folder, BITLINE / "deck.sp", tmp_path) == 0
    printed = capsys.readouterr().out
    for term in ("wiring C", "device C", "precharge C", "total C", "read current:", "edge term", "hand delay", "signoff", "ratio"):
        assert term in printed
    assert "outside" in fail_with_one_line(capsys, run(values(tmp_path, 1.3 * hand * 1e12), folder, BITLINE / "deck.sp", tmp_path))
