"""Read benches of the trial tile and the slice, and their generator."""

import dataclasses
import re

import pytest

from conftest import REPO, load_script
from capsa import spice
from capsa.build import make_cell

generator = load_script("tile_read_deck")

ROWS, DATA_COLUMNS = 16, 16


@pytest.fixture(scope="module")
def text():
    print("test_tile_read_deck: writing the deck from the trial tile's ports")
    return generator.deck(generator.TILE, make_cell(generator.TILE.cell).ports, ROWS)


@pytest.fixture(scope="module")
def slice_text():
    print("test_tile_read_deck: writing the deck from the slice's ports")
    return generator.deck(generator.SLICE, make_cell(generator.SLICE.cell).ports, ROWS)


def pwl_points(text: str, source: str) -> list[tuple[float, str]]:
    """Time in ns and level of each point of a bench source."""
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("n")), level) for time, level in zip(fields[0::2], fields[1::2])]


def level_at(points: list[tuple[float, str]], time: float) -> str:
    """The level of a source at a time between its edges."""
    level = points[0][1]
    for start, value in points:
        if start <= time:
            level = value
    return level


# Generator

def test_committed_deck_is_what_the_generator_writes(text):
    print("test_tile_read_deck: comparing benches/tile_read.sp")
    assert (REPO / "benches" / "tile_read.sp").read_text() == text
    assert generator.main(["--check"]) == 0


def test_committed_slice_deck_is_what_the_generator_writes(slice_text):
    print("test_tile_read_deck: comparing benches/slice_read.sp")
    assert generator.SLICE.deck == REPO / "benches" / "slice_read.sp"
    assert generator.SLICE.deck.read_text() == slice_text


@pytest.mark.parametrize("trial", [generator.TILE, generator.SLICE], ids=lambda trial: trial.name)
def test_check_mode_fails_on_a_changed_or_missing_deck(tmp_path, monkeypatch, trial):
    print(f"test_tile_read_deck: checking a changed and a missing {trial.name} deck")
    changed = tmp_path / trial.deck.name
    changed.write_text(trial.deck.read_text().replace("let level_", "let lower_", 1))
    others = [other for other in generator.TRIALS if other != trial]
    monkeypatch.setattr(generator, "TRIALS", (*others, dataclasses.replace(trial, deck=changed)))
    assert generator.main(["--check"]) == 1
    monkeypatch.setattr(generator, "TRIALS", (*others, dataclasses.replace(trial, deck=tmp_path / "missing.sp")))
    assert generator.main(["--check"]) == 1


def test_deck_names_its_largest_step(text):
    print(f"test_tile_read_deck: looking for the {generator.STEP} ps step")
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert lines == [f"tran {generator.STEP}p {generator.fall_time(1) + generator.EDGE:g}n 0 {generator.STEP}p"]
    assert ".option klu" in text.splitlines()


def test_every_cell_stores_one_value(text):
    print("test_tile_read_deck: reading the stored data")
    entries = re.findall(r"v\(xtile\.xarray\.xrow(\d+)_column(\d+)\.(q|qb)\)=(\S+)", text)
    assert generator.set_columns(generator.TILE) == list(range(DATA_COLUMNS))
    assert len(entries) == 2 * ROWS * DATA_COLUMNS
    levels = {(int(row), int(column), node): level for row, column, node, level in entries}
    for row in range(ROWS):
        for column in range(DATA_COLUMNS):
            zero = generator.stored_zero(row, column)
            assert levels[(row, column, "q")] == ("0" if zero else "{vdd}")
            assert levels[(row, column, "qb")] == ("{vdd}" if zero else "0")


def test_rows_read_opposite_values():
    print("test_tile_read_deck: checking the checkerboard")
    for column in range(DATA_COLUMNS):
        assert generator.stored_zero(0, column) == (column % 2 == 0)
        assert generator.stored_zero(15, column) != generator.stored_zero(0, column)


def test_wired_dummy_columns_take_no_initial_condition_and_their_own_precharge(text):
    print("test_tile_read_deck: checking the dummy column's lines")
    assert "_column16." not in text and "_column17." not in text
    for line in ("bl16", "blb16", "bl17", "blb17"):
        assert re.search(rf"^xpdummyb?\d+ {line} pchb vdd vdd sg13_lv_pmos", text, re.MULTILINE), line


def test_each_dout_starts_opposite_its_first_read(text):
    print("test_tile_read_deck: reading DOUT's initial levels")
    line = next(line for line in text.splitlines() if line.startswith(".ic v(dout"))
    levels = dict(re.findall(r"v\(dout(\d+)\)=(\S+)", line))
    assert len(levels) == DATA_COLUMNS
    for column in range(DATA_COLUMNS):
        assert levels[str(column)] == ("{vdd}" if generator.stored_zero(0, column) else "0")


def test_each_value_is_read_in_the_first_and_last_columns_of_its_kind():
    print("test_tile_read_deck: listing the measured reads")
    cases = generator.read_cases(generator.TILE)
    assert {(row, column) for row, column, _, value in cases if value == "zero"} == {(0, 0), (0, 14), (15, 1), (15, 15)}
    assert {(row, column) for row, column, _, value in cases if value == "one"} == {(0, 1), (0, 15), (15, 0), (15, 14)}
    for row, column, line, value in cases:
        assert generator.stored_zero(row, column) == (value == "zero")
        assert line == (f"xtile.bl[{column}]" if value == "zero" else f"xtile.blb[{column}]")


def test_every_figure_is_printed_once(text):
    print("test_tile_read_deck: matching the figures with the print lines")
    printed = [name for line in text.splitlines() if line.strip().startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(generator.figures(generator.TILE))


def test_sources_stand_in_for_the_control_cell(text):
    print("test_tile_read_deck: walking the sources through both reads")
    clock, precharge, sense = (pwl_points(text, name) for name in ("vclock", "vpchb", "vse"))
    tile = next(line for line in text.splitlines() if line.startswith("xtile "))
    assert tile.split()[5:9] == ["clock", "clock", "clock", "wen"]
    assert "vwen wen 0 0" in text and "vdin din 0 0" in text
    for read, row in enumerate(generator.READ_ROWS):
        rise, fall = generator.rise_time(read), generator.fall_time(read)

        # Release the precharge before the edge, and sense after the expected word line
        assert level_at(precharge, rise - generator.RELEASE - generator.EDGE / 2) == "0"
        assert level_at(precharge, rise) == "{vdd}"
        assert level_at(clock, rise + 2 * generator.EDGE) == "{vdd}"
        sense_half = next(time for time, level in sense if level == "{vdd}" and time > rise) - generator.EDGE / 2
        assert sense_half - (rise + generator.EDGE / 2) == pytest.approx(generator.DECODE + generator.BITLINE_SHARE)
        assert level_at(sense, fall - generator.EDGE) == "{vdd}"
        assert level_at(sense, fall + 2 * generator.EDGE) == "0"

        # Hold the address of the row over its rising edge
        for bit in range(4):
            expected = "{vdd}" if row >> bit & 1 else "0"
            assert level_at(pwl_points(text, f"vaddr{bit}"), rise + generator.EDGE) == expected


# Slice

def test_slice_deck_instantiates_the_slice_with_two_data_columns(slice_text):
    print("test_tile_read_deck: reading the slice's instance and DOUT loads")
    ports = make_cell(generator.SLICE.cell).ports
    tile = next(line for line in slice_text.splitlines() if line.startswith("xtile ")).split()
    assert tile[-1] == "sram16_slice_trial"
    nets = dict(zip(ports, tile[1:-1], strict=True))
    assert {port: net for port, net in nets.items() if port.startswith("DIN[")} == {"DIN[0]": "din", "DIN[1]": "din"}
    assert {port: net for port, net in nets.items() if port.startswith("DOUT[")} == {"DOUT[0]": "dout0", "DOUT[1]": "dout1"}
    assert (nets["BL[16]"], nets["BLB[16]"]) == ("bl16", "blb16")
    assert [line for line in slice_text.splitlines() if line.startswith("cdout")] == ["cdout0 dout0 vss 5f", "cdout1 dout1 vss 5f"]


def test_slice_sets_its_data_columns_only(slice_text):
    print("test_tile_read_deck: reading the slice's stored data")
    entries = re.findall(r"v\(xtile\.xarray\.xrow(\d+)_column(\d+)\.(q|qb)\)=(\S+)", slice_text)
    assert {int(column) for _, column, _, _ in entries} == {0, 1}
    assert len(entries) == 2 * ROWS * 2
    for row, column, node, level in entries:
        zero = generator.stored_zero(int(row), int(column))
        assert level == ("0" if zero == (node == "q") else "{vdd}")


def test_slice_reads_each_value_once_in_each_row():
    print("test_tile_read_deck: listing the slice's measured reads")
    cases = generator.read_cases(generator.SLICE)
    assert [(row, column, value) for row, column, _, value in cases] == [(0, 0, "zero"), (0, 1, "one"), (15, 1, "zero"), (15, 0, "one")]


def test_slice_prints_every_figure_once_under_its_own_bench(slice_text):
    print("test_tile_read_deck: matching the slice's figures with the print lines")
    printed = [name for line in slice_text.splitlines() if line.strip().startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(generator.figures(generator.SLICE))
    assert "tileread" not in slice_text and "sliceread: DOUT[1]" in slice_text


@pytest.mark.parametrize("order", [(10.0, 20.0, 15.0), (20.0, 10.0, 15.0), (15.0, 10.0, 20.0)])
def test_worst_takes_the_greatest_in_any_order(tmp_path, order):
    print(f"test_tile_read_deck: worst of {order}")
    names = ["first", "second", "third"]
    lines = ["Worst pick", "vone one 0 1", "rone one 0 1", ".control", "op"]
    lines += [f"let {name} = {value}" for name, value in zip(names, order)]
    lines += generator.worst("greatest", names)
    lines += ["print greatest", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), tmp_path, "worst")
    assert spice.values(output, ["greatest"])["greatest"] == 20.0
