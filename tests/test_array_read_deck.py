"""Array read bench and its generator."""

import re
from pathlib import Path

import pytest

from conftest import REPO, load_script
from capsa import spice
from capsa.study.bench import Corner, deck as bench_deck

generator = load_script("array_read_deck")

ROWS, COLUMNS = 16, 17

# Synthetic lines: each falls at current*v(wl)/vdd into its own capacitance
LINE_FARADS = 30e-15
ZERO_AMPS = 30e-6
ONE_AMPS = 24e-6


def synthetic_array(rows: int, columns: int, leaks: dict | None = None, farads: dict | None = None) -> str:
    """An array16 stand-in of ideal elements whose delays are known exactly.

    The current of a read line grows with the word line, so the charge lost
    during the edge makes up the time from 50% to full swing: the delay to
    100 mV is C * 0.1 V / I exactly. leaks adds a resistor to VSS on a line,
    and farads gives a line another capacitance.
    """
    ports = []
    for column in range(columns):
        ports += [f"BL{column}", f"BLB{column}"]
    ports += [f"WL{row}" for row in range(rows)]
    # Keep Q and QB inner nets, as in the real core, so the deck's .ic finds them
    lines = [".subckt stand_in_core VSS", "rq q VSS 1g", "rqb qb VSS 1g", ".ends stand_in_core"]
    lines.append(f".subckt array16 {' '.join(ports)} VDD VSS")

    # Give every line its capacitance and leaks
    for column in range(columns):
        for line in (f"BL{column}", f"BLB{column}"):
            lines.append(f"c{line} {line} VSS {(farads or {}).get(line, LINE_FARADS)}")
    for line, ohms in (leaks or {}).items():
        lines.append(f"rleak{line} {line} VSS {ohms}")

    # Sink each stored value's current while its word line is up
    for row in (0, 15):
        for column in range(columns):
            line, amps = (f"BL{column}", ZERO_AMPS) if generator.stored_zero(row, column) else (f"BLB{column}", ONE_AMPS)
            lines.append(f"bread_{row}_{column} {line} VSS i = {amps} * max(v(WL{row}), 0) / {{vdd}}")

    # Name the stored nodes as the real array does
    for row in range(rows):
        for column in range(columns):
            lines.append(f"Xrow{row}_column{column} VSS stand_in_core")
    lines.append(".ends array16")
    return "\n".join(lines) + "\n"


def run_deck(folder: Path, leaks: dict | None = None, farads: dict | None = None) -> str:
    """The committed deck at tt on the stand-in array, as signoff would run it."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "stand_in.spice"
    netlist.write_text(synthetic_array(ROWS, COLUMNS, leaks, farads))
    corner = Corner("tt", "tt", 1.2, 27.0)
    text = bench_deck([netlist], corner, REPO / "benches" / "array_read.sp")
    return spice.run(text, folder, "array_read")


def figure(output: str, name: str) -> float:
    return spice.values(output, [name])[name]


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    print("test_array_read_deck: running the deck on the stand-in array")
    return run_deck(tmp_path_factory.mktemp("array_read"))


# Generator

def test_committed_deck_is_what_the_generator_writes():
    text = generator.deck(ROWS, COLUMNS, "array16")
    assert (REPO / "benches" / "array_read.sp").read_text() == text


def test_check_mode_fails_on_a_changed_deck(tmp_path, monkeypatch):
    changed = tmp_path / "array_read.sp"
    changed.write_text(generator.DECK.read_text().replace("let level_", "let lower_", 1))
    monkeypatch.setattr(generator, "DECK", changed)
    assert generator.main(["--check"]) == 1
    monkeypatch.setattr(generator, "DECK", tmp_path / "missing.sp")
    assert generator.main(["--check"]) == 1


def test_every_cell_stores_one_value():
    text = generator.deck(ROWS, COLUMNS, "array16")
    entries = re.findall(r"v\(xarray\.xrow(\d+)_column(\d+)\.(q|qb)\)=(\S+)", text)
    assert len(entries) == 2 * ROWS * COLUMNS
    levels = {(int(row), int(column), node): level for row, column, node, level in entries}
    for row in range(ROWS):
        for column in range(COLUMNS):
            zero = generator.stored_zero(row, column)
            assert levels[(row, column, "q")] == ("0" if zero else "{vdd}")
            assert levels[(row, column, "qb")] == ("{vdd}" if zero else "0")


def test_each_value_is_read_in_the_first_and_last_columns_of_its_kind():
    cases = generator.read_cases(COLUMNS)
    assert {(row, column, line) for row, column, line, value in cases if value == "zero"} == {(0, 0, "bl0"), (0, 16, "bl16"), (15, 0, "bl0"), (15, 16, "bl16")}
    assert {(row, column, line) for row, column, line, value in cases if value == "one"} == {(0, 1, "blb1"), (0, 15, "blb15"), (15, 1, "blb1"), (15, 15, "blb15")}

    # Check each read line falls under its stored value
    for row, column, line, value in cases:
        assert generator.stored_zero(row, column) == (value == "zero")
        assert line.startswith("bl" if value == "zero" else "blb")


@pytest.mark.parametrize("order", [(10.0, 20.0, 15.0), (20.0, 10.0, 15.0), (15.0, 10.0, 20.0)])
def test_worst_takes_the_greatest_in_any_order(tmp_path, order):
    names = ["first", "second", "third"]
    lines = ["Worst pick", "vone one 0 1", "rone one 0 1", ".control", "op"]
    lines += [f"let {name} = {value}" for name, value in zip(names, order)]
    lines += generator.worst("greatest", names)
    lines += ["print greatest", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), tmp_path, "worst")
    assert figure(output, "greatest") == 20.0


# Measurement on the stand-in array

@pytest.mark.parametrize("value, amps, columns", [("zero", ZERO_AMPS, (0, 16)), ("one", ONE_AMPS, (1, 15))])
def test_delay_is_capacitance_times_swing_over_current(clean_run, value, amps, columns):
    # The precharge PMOS adds its drain to each line, about 2% of the stand-in's capacitance
    expected = LINE_FARADS * 0.1 / amps * 1e12
    for row in (0, 15):
        for column in columns:
            measured = figure(clean_run, f"{value}_row{row}_column{column}_ps")
            assert measured == pytest.approx(expected, rel=0.05), (row, column)


def test_worst_of_each_value_is_printed(clean_run):
    assert figure(clean_run, "delay0_ps") == pytest.approx(LINE_FARADS * 0.1 / ZERO_AMPS * 1e12, rel=0.05)
    assert figure(clean_run, "delay1_ps") == pytest.approx(LINE_FARADS * 0.1 / ONE_AMPS * 1e12, rel=0.05)
    assert figure(clean_run, "delay1_ps") > figure(clean_run, "delay0_ps")


@pytest.mark.parametrize("slow_column, fast_column", [(0, 16), (16, 0)])
def test_slower_line_is_the_worst_in_either_column(tmp_path, slow_column, fast_column):
    output = run_deck(tmp_path, farads={f"BL{slow_column}": 1.5 * LINE_FARADS})
    slow = [figure(output, f"zero_row{row}_column{slow_column}_ps") for row in (0, 15)]
    fast = [figure(output, f"zero_row{row}_column{fast_column}_ps") for row in (0, 15)]
    assert min(slow) > 1.4 * max(fast)
    assert figure(output, "delay0_ps") == max(slow)


@pytest.mark.parametrize("ohms, printed", [("175k", True), ("125k", False)])
def test_line_that_droops_before_the_read_prints_no_delay(tmp_path, ohms, printed):
    # The leaks leave the line about 4 mV above and 5 mV below the 5 mV limit at the second read
    output = run_deck(tmp_path, leaks={"BLB15": ohms})
    starts = spice.values(output, ["start_one_row0_column15", "start_one_row15_column15"])
    lowest = min(starts.values())
    if printed:
        assert lowest > 1.2 - 0.005
        assert figure(output, "delay1_ps") > 0
    else:
        assert lowest < 1.2 - 0.005
        assert "delay1_ps" not in spice.printed(output)
        assert "1 bit lines were not precharged" in output
