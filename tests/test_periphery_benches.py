"""Measurements of the precharge and write benches on stand-in waveforms."""

import pytest

from conftest import REPO, printed_figures
from capsa import spice

VDD = 1.2

# Tolerance of a stand-in's measured time in ns. The stand-ins' corners are
# breakpoints of the transient, so it holds at the decks' 10 ps and 20 ps steps.
TOLERANCE_NS = 0.004


def control(deck: str) -> str:
    """The deck's .control section with the supply filled in."""
    text = (REPO / "benches" / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")].replace("{vdd}", f"{VDD:g}")


def pwl(*points) -> str:
    return "pwl(" + " ".join(f"{time}n {level:g}" for time, level in points) + ")"


def run(folder, deck: str, circuit: list[str]) -> dict:
    text = "\n".join(["Stand-in waveforms", f"vdd vdd 0 {VDD:g}", *circuit, control(deck), ".end"])
    output = spice.run(text, folder, "standin")
    return printed_figures(output)


# Precharge bench

PCHB = "vpchb pchb 0 " + pwl((0, 0), (0.5, 0), (0.55, VDD), (2.3, VDD), (2.35, 0))
PCHB_FALL_NS = 2.325


def precharge(folder, bl: str, blb: str) -> dict:
    return run(folder, "precharge.sp", [PCHB, f"vbl bl 0 {bl}", f"vblb blb 0 {blb}"])


def rise(start: float, end: float, low: float = 0.0, high: float = VDD) -> str:
    """A line held at low until start, then ramped to high by end."""
    return pwl((0, low), (start, low), (end, high))


def settle_ns(start: float, end: float, level: float) -> float:
    """When a ramp from 0 at start to VDD at end passes level, in ns after PCHB's fall."""
    return start + (end - start) * level / VDD - PCHB_FALL_NS


def test_precharge_time_ends_when_the_low_line_is_within_10_mv(tmp_path):
    figures = precharge(tmp_path, rise(2.35, 2.75), f"{VDD:g}")
    expected = settle_ns(2.35, 2.75, VDD - 0.01)
    print(f"precharge stand-in: {figures['precharge_ns']:.4f} ns, expected {expected:.4f} ns")
    assert figures["precharge_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)


@pytest.mark.parametrize("late", ["bl", "blb"])
def test_precharge_time_follows_the_later_line_in_either_order(tmp_path, late):
    slow, fast = rise(2.35, 2.75), rise(2.35, 2.55)
    figures = precharge(tmp_path, slow if late == "bl" else fast, fast if late == "bl" else slow)
    assert figures["precharge_ns"] == pytest.approx(settle_ns(2.35, 2.75, VDD - 0.01), abs=TOLERANCE_NS)


@pytest.mark.parametrize("written, printed", [(0.055, True), (0.065, False)])
def test_bit_line_left_above_5_percent_gives_no_time(tmp_path, written, printed):
    figures = precharge(tmp_path, rise(2.35, 2.75, low=written), f"{VDD:g}")
    assert ("precharge_ns" in figures) == printed, figures["output"][-300:]


@pytest.mark.parametrize("final, printed", [(VDD - 0.008, True), (VDD - 0.015, False)])
def test_lines_apart_by_more_than_10_mv_give_no_time(tmp_path, final, printed):
    figures = precharge(tmp_path, rise(2.35, 2.75, high=final), f"{VDD:g}")
    assert ("precharge_ns" in figures) == printed


def test_line_below_95_percent_at_the_end_gives_no_time(tmp_path):
    level = 0.94 * VDD
    figures = precharge(tmp_path, rise(2.35, 2.75, high=level), rise(2.35, 2.75, high=level))
    assert "precharge_ns" not in figures


# Write bench

WORD_LINE = "vwl0 wl0 0 " + pwl((0, 0), (1.1, 0), (1.15, VDD), (2.6, VDD), (2.65, 0), (4.1, 0), (4.15, VDD), (5.6, VDD), (5.65, 0))
WORD_LINE_NS = (1.125, 4.125)


def write(folder, q: str, qb: str) -> dict:
    cell = [".subckt standin vdd", f"vq q 0 {q}", f"vqb qb 0 {qb}", ".ends standin", "xcell0 vdd standin"]
    return run(folder, "write.sp", [WORD_LINE, *cell])


def node(first: float | None, second: float | None, start: float) -> str:
    """A cell node from start that crosses half the supply at the two times given, or holds where one is None."""
    points, level = [(0, start)], start
    for crossing in (first, second):
        if crossing is not None:
            points += [(crossing - 0.05, level), (crossing + 0.05, VDD - level)]
            level = VDD - level
    return pwl(*points)


def test_both_writes_land_with_their_own_times(tmp_path):
    figures = write(tmp_path, node(1.325, 4.425, VDD), node(1.325, 4.425, 0.0))
    print(f"write stand-in: flips {figures['flips']:g}, {figures['write0_ns']:.4f} and {figures['write1_ns']:.4f} ns")
    assert figures["flips"] == 2
    assert figures["write0_ns"] == pytest.approx(1.325 - WORD_LINE_NS[0], abs=TOLERANCE_NS)
    assert figures["write1_ns"] == pytest.approx(4.425 - WORD_LINE_NS[1], abs=TOLERANCE_NS)


def test_unequal_write_times_are_not_swapped(tmp_path):
    figures = write(tmp_path, node(1.225, 4.525, VDD), node(1.225, 4.525, 0.0))
    assert figures["write0_ns"] == pytest.approx(0.1, abs=TOLERANCE_NS)
    assert figures["write1_ns"] == pytest.approx(0.4, abs=TOLERANCE_NS)


@pytest.mark.parametrize("first, second, flips", [(1.325, None, 1), (None, None, 0)])
def test_a_write_that_does_not_land_is_not_counted(tmp_path, first, second, flips):
    figures = write(tmp_path, node(first, second, VDD), node(first, second, 0.0))
    assert figures["flips"] == flips
    assert "write0_ns" not in figures and "write1_ns" not in figures


def test_a_cell_that_already_held_the_written_value_is_not_a_flip(tmp_path):
    # The cell starts at zero, so the first write leaves it as it was and only the second turns it
    figures = write(tmp_path, node(None, 4.425, 0.0), node(None, 4.425, VDD))
    assert figures["flips"] == 1


@pytest.mark.parametrize("level, flips", [(0.59, 2), (0.61, 0)])
def test_node_just_past_half_the_supply_is_not_a_landed_zero(tmp_path, level, flips):
    # A zero that did not land also leaves nothing for the second write to turn over
    q = pwl((0, VDD), (1.3, VDD), (1.4, level), (4.4, level), (4.5, VDD))
    figures = write(tmp_path, q, node(1.325, 4.425, 0.0))
    assert figures["flips"] == flips
