"""Tile read bench and its generator."""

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
    return generator.deck(make_cell(generator.CELL).ports, ROWS)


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


def test_check_mode_fails_on_a_changed_or_missing_deck(tmp_path, monkeypatch):
    print("test_tile_read_deck: checking a changed and a missing deck")
    changed = tmp_path / "tile_read.sp"
    changed.write_text(generator.DECK.read_text().replace("let level_", "let lower_", 1))
    monkeypatch.setattr(generator, "DECK", changed)
    assert generator.main(["--check"]) == 1
    monkeypatch.setattr(generator, "DECK", tmp_path / "missing.sp")
    assert generator.main(["--check"]) == 1


def test_deck_names_its_largest_step(text):
    print(f"test_tile_read_deck: looking for the {generator.STEP} ps step")
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert lines == [f"tran {generator.STEP}p {generator.fall_time(1) + generator.EDGE:g}n 0 {generator.STEP}p"]
    assert ".option klu" in text.splitlines()


def test_every_cell_stores_one_value(text):
    print("test_tile_read_deck: reading the stored data")
    entries = re.findall(r"v\(xtile\.xarray\.xrow(\d+)_column(\d+)\.(q|qb)\)=(\S+)", text)
    assert len(entries) == 2 * ROWS * (DATA_COLUMNS + 1)
    levels = {(int(row), int(column), node): level for row, column, node, level in entries}
    for row in range(ROWS):
        for column in range(DATA_COLUMNS + 1):
            zero = generator.stored_zero(row, column)
            assert levels[(row, column, "q")] == ("0" if zero else "{vdd}")
            assert levels[(row, column, "qb")] == ("{vdd}" if zero else "0")


def test_rows_read_opposite_values_and_the_dummy_column_stores_zero():
    print("test_tile_read_deck: checking the checkerboard")
    for column in range(DATA_COLUMNS):
        assert generator.stored_zero(0, column) == (column % 2 == 0)
        assert generator.stored_zero(15, column) != generator.stored_zero(0, column)
    assert all(generator.stored_zero(row, DATA_COLUMNS) for row in range(ROWS))


def test_each_dout_starts_opposite_its_first_read(text):
    print("test_tile_read_deck: reading DOUT's initial levels")
    line = next(line for line in text.splitlines() if line.startswith(".ic v(dout"))
    levels = dict(re.findall(r"v\(dout(\d+)\)=(\S+)", line))
    assert len(levels) == DATA_COLUMNS
    for column in range(DATA_COLUMNS):
        assert levels[str(column)] == ("{vdd}" if generator.stored_zero(0, column) else "0")


def test_each_value_is_read_in_the_first_and_last_columns_of_its_kind():
    print("test_tile_read_deck: listing the measured reads")
    cases = generator.read_cases()
    assert {(row, column) for row, column, _, value in cases if value == "zero"} == {(0, 0), (0, 14), (15, 1), (15, 15)}
    assert {(row, column) for row, column, _, value in cases if value == "one"} == {(0, 1), (0, 15), (15, 0), (15, 14)}
    for row, column, line, value in cases:
        assert generator.stored_zero(row, column) == (value == "zero")
        assert line == (f"xtile.bl[{column}]" if value == "zero" else f"xtile.blb[{column}]")


def test_every_figure_is_printed_once(text):
    print("test_tile_read_deck: matching the figures with the print lines")
    printed = [name for line in text.splitlines() if line.strip().startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(generator.figures())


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
