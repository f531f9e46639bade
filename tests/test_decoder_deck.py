"""Decoder bench and its generator."""

import re

import pytest

from conftest import REPO, load_script
from capsa import spice
from capsa.cells.row_decoder import BITS, ROWS
from capsa.study.bench import Corner, deck as bench_deck

generator = load_script("decoder_deck")

PORTS = [f"ADDR[{bit}]" for bit in range(BITS)] + ["CLK", "WLEN"] + [f"WL[{row}]" for row in range(ROWS)] + ["VDD", "VSS"]

# Delay of the stand-in's word lines after each rising edge, in ns, and their edge
DELAY = 0.3
EDGE = 0.05


def stand_in(delays: dict | None = None, extra: dict | None = None, peaks: dict | None = None, late: dict | None = None) -> str:
    """A row_decoder of ideal sources that raises each cycle's row a known delay after the edge.

    delays gives some cycles another delay, extra adds a pulse of some height
    on another row in a cycle, as {cycle: (row, volts)}, and peaks lowers the
    addressed row's top in some cycles, as {cycle: volts}. late holds the
    addressed row up some ns after CLK falls in some cycles.
    """
    pulses = {row: [] for row in range(ROWS)}
    for cycle, address in enumerate(generator.ORDER):
        start = generator.edge_time(cycle) + (delays or {}).get(cycle, DELAY)
        end = generator.edge_time(cycle) + generator.PERIOD / 2 + (late or {}).get(cycle, 0)
        pulses[address].append((start, end, (peaks or {}).get(cycle)))
        if cycle in (extra or {}):
            row, volts = extra[cycle]
            pulses[row].append((start, end, volts))
    lines = [f".subckt row_decoder {' '.join(PORTS)}"]
    for row, spans in pulses.items():
        points = ["0 0"]
        for start, end, volts in sorted(spans):
            level = "{vdd}" if volts is None else f"{volts}"
            points += [f"{start:g}n 0", f"{start + EDGE:g}n {level}", f"{end:g}n {level}", f"{end + EDGE:g}n 0"]
        lines.append(f"vwl{row} WL[{row}] VSS pwl({' '.join(points)})")
    lines.append(".ends row_decoder")
    return "\n".join(lines) + "\n"


def run_deck(folder, netlist_text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "stand_in.spice"
    netlist.write_text(netlist_text)
    corner = Corner("tt", "tt", 1.2, 27.0)
    return spice.run(bench_deck([netlist], corner, REPO / "benches" / "decoder.sp"), folder, "decoder")


def figure(output: str, name: str) -> float:
    return spice.values(output, [name])[name]


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    print("test_decoder_deck: running the deck on the stand-in decoder")
    return run_deck(tmp_path_factory.mktemp("decoder"), stand_in())


# Generator

def test_committed_deck_is_what_the_generator_writes():
    assert (REPO / "benches" / "decoder.sp").read_text() == generator.deck("row_decoder", PORTS)


def test_check_mode_fails_on_a_changed_deck(tmp_path, monkeypatch):
    changed = tmp_path / "decoder.sp"
    changed.write_text(generator.DECK.read_text().replace("let high", "let higher", 1))
    monkeypatch.setattr(generator, "DECK", changed)
    assert generator.main(["--check"]) == 1
    monkeypatch.setattr(generator, "DECK", tmp_path / "missing.sp")
    assert generator.main(["--check"]) == 1


def test_order_holds_every_address_once():
    assert sorted(generator.ORDER) == list(range(ROWS))


def test_each_bit_steps_through_the_order():
    text = generator.deck("row_decoder", PORTS)
    for bit in range(BITS):
        points = re.search(rf"vaddr{bit} addr{bit} 0 pwl\((.*)\)", text).group(1).split()
        levels = [points[index + 1] for index in range(0, len(points), 2)]

        # Read the level set before each cycle's edge
        times = [float(points[index].rstrip("n")) for index in range(0, len(points), 2)]
        for cycle, address in enumerate(generator.ORDER):
            edge = generator.edge_time(cycle)
            before = [level for time, level in zip(times, levels) if time <= edge][-1]
            assert before == ("{vdd}" if address >> bit & 1 else "0"), (bit, cycle)


def test_address_changes_after_each_edge_and_before_the_next():
    for cycle in range(1, len(generator.ORDER)):
        change = generator.edge_time(cycle - 1) + generator.ADDRESS_DELAY
        assert generator.edge_time(cycle - 1) + generator.EDGE < change < generator.edge_time(cycle) - generator.EDGE


# Measurement on the stand-in decoder

def test_clean_decoder_has_no_wrong_row_and_its_delay(clean_run):
    assert figure(clean_run, "wrong_rows") == 0

    # CLK and the stand-in's lines share their edge time, so the delay is the set one
    assert figure(clean_run, "delay_ns") == pytest.approx(DELAY, abs=0.005)


@pytest.mark.parametrize("cycle", [1, 14])
def test_slowest_cycle_is_the_delay_wherever_it_falls(tmp_path, cycle):
    output = run_deck(tmp_path, stand_in(delays={cycle: 0.45, 7: 0.35}))
    assert figure(output, "delay_ns") == pytest.approx(0.45, abs=0.005)


def test_line_off_time_is_from_the_clock_edge(clean_run):
    # CLK is at 50% 25 ps into its fall, and the line passes 10% 45 ps into its own
    assert figure(clean_run, "off_ns") == pytest.approx(0.020, abs=0.003)


@pytest.mark.parametrize("cycle", [2, 13])
def test_latest_line_off_is_the_figure_wherever_it_falls(tmp_path, cycle):
    output = run_deck(tmp_path, stand_in(late={cycle: 0.3, 8: 0.1}))
    assert figure(output, "off_ns") == pytest.approx(0.320, abs=0.003)


@pytest.mark.parametrize("volts, wrong", [(0.125, 1), (0.115, 0)])
def test_other_row_just_past_the_low_limit_counts(tmp_path, volts, wrong):
    # The low limit is 10% of 1.2 V, 0.12 V
    output = run_deck(tmp_path, stand_in(extra={5: (3, volts)}))
    assert figure(output, "wrong_rows") == wrong


@pytest.mark.parametrize("volts, wrong", [(0.59, 1), (0.61, 0)])
def test_addressed_row_just_under_half_the_supply_counts(tmp_path, volts, wrong):
    output = run_deck(tmp_path, stand_in(peaks={9: volts}))
    assert figure(output, "wrong_rows") == wrong
    if wrong:
        assert "delay_ns" not in spice.printed(output)
        assert "1 cycles decoded a wrong row" in output


def test_two_faulty_cycles_count_twice(tmp_path):
    output = run_deck(tmp_path, stand_in(extra={2: (0, 0.6), 11: (15, 0.6)}))
    assert figure(output, "wrong_rows") == 2


def test_missing_decoder_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, "* no decoder here\n")


def test_garbled_decoder_fails(tmp_path):
    garbled = stand_in().replace("vwl3 WL[3] VSS pwl(", "vwl3 WL[3] VSS pwl(garbled ", 1)
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, garbled)
