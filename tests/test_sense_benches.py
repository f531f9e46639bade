"""Measurements of the sense amplifier's read and offset benches on stand-in circuits."""

import re

import pytest

from conftest import REPO, printed_figures
from capsa import spice

VDD = 1.2
HALF = VDD / 2

# Tolerance of a stand-in's measured time in ns. The stand-ins' corners are
# breakpoints of the transient, so it holds at the deck's 20 ps step.
TOLERANCE_NS = 0.004

# Sense enable of the read bench at 50%, rising and falling, for its three reads in ns
SE_RISE = (0.5345, 3.0345, 5.5345)
SE_FALL = (1.5345, 4.0345, 6.5345)

# Droop and bounce of the locked corners, which signoff sets as parameters, in V
DROOP = 0.1
BOUNCE = 0.05

# Decisions are read this long before SE falls, in ns
DECIDED_BEFORE = 0.1


def deck_text(deck: str) -> str:
    return (REPO / "benches" / deck).read_text().replace("{vdd}", f"{VDD:g}")


def control(text: str) -> str:
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def parameters(text: str) -> list[str]:
    """The deck's own .param and .csparam lines."""
    return [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]


def deck_weight() -> float:
    """The read bench's weight of the reference pair, from its one .param line."""
    found = [line for line in parameters(deck_text("sense.sp")) if re.match(r"\.param\s+weight\s*=", line)]
    assert len(found) == 1, f"the read bench has {len(found)} .param lines of weight"
    return float(found[0].split("=", 1)[1])


def pwl(*points) -> str:
    return "pwl(" + " ".join(f"{time}n {level:g}" for time, level in points) + ")"


# Read bench

def read(folder, circuit: list[str]) -> dict:
    """Run the read bench's measurements on stand-in sources."""
    text = deck_text("sense.sp")
    deck = "\n".join(["Stand-in read", f".param vdd={VDD:g}", *parameters(text), f"vdd vdd 0 {VDD:g}", *circuit, control(text), ".end"])
    return printed_figures(spice.run(deck, folder, "standin"))


def sense_enable() -> str:
    points = [(0, 0)]
    for rise, fall in zip(SE_RISE, SE_FALL):
        points += [(rise - 0.025, 0), (rise + 0.025, VDD), (fall - 0.025, VDD), (fall + 0.025, 0)]
    return "vse se 0 " + pwl(*points)


def held(levels: tuple[float, float, float]) -> str:
    """A line at VDD that steps to each read's level 0.1 ns before its SE and back after it."""
    points = [(0, VDD)]
    for rise, fall, level in zip(SE_RISE, SE_FALL, levels):
        points += [(rise - 0.15, VDD), (rise - 0.1, level), (fall + 0.05, level), (fall + 0.1, VDD)]
    return pwl(*points)


def output(rise: float | None, fall: float | None, start: float = 0.0) -> str:
    """DOUT from start, crossing half the supply at the times given, or holding where one is None."""
    points, level = [(0, start)], start
    for crossing in (rise, fall):
        if crossing is not None:
            points += [(crossing - 0.01, level), (crossing + 0.01, VDD - level)]
            level = VDD - level
    return "vdout dout 0 " + pwl(*points)


# Lines at the three reads: a zero, a one and a zero
LINES = {
    "bl": (1.10, 1.20, 1.12),
    "blb": (1.20, 1.10, 1.20),
    "d": (VDD, VDD, VDD),
    "db": (1.16, 1.15, 1.17),
}


def lines(levels: dict = LINES) -> list[str]:
    return [f"v{name} {name} 0 {held(values)}" for name, values in levels.items()]


def net_mv(levels: dict, read: int) -> float:
    """Net differential in favour of the right decision at one read, with the deck's weight, in mV."""
    weight = deck_weight()
    bl, blb, d, db = (levels[name][read] for name in ("bl", "blb", "d", "db"))
    one_side = bl + weight * d - blb - weight * db
    return 1000 * (one_side if read == 1 else -one_side)


def test_reads_give_decisions_delays_and_nets(tmp_path):
    figures = read(tmp_path, [sense_enable(), *lines(), output(3.336, 5.936)])
    print(f"read stand-in: decisions {figures['decision0']:g} and {figures['decision1']:g}, "
          f"delays {figures['delay0_ns']:.4f} and {figures['delay1_ns']:.4f} ns, nets {figures['net0_mv']:.2f} and {figures['net1_mv']:.2f} mV")
    assert figures["decision0"] == 0 and figures["decision1"] == 1
    assert figures["delay1_ns"] == pytest.approx(3.336 - SE_RISE[1], abs=TOLERANCE_NS)
    assert figures["delay0_ns"] == pytest.approx(5.936 - SE_RISE[2], abs=TOLERANCE_NS)
    assert figures["net1_mv"] == pytest.approx(net_mv(LINES, 1), abs=0.01)
    assert figures["net0_mv"] == pytest.approx(net_mv(LINES, 2), abs=0.01)


@pytest.mark.parametrize("rise, fall", [(3.136, 6.036), (3.536, 5.636)])
def test_unequal_delays_are_not_swapped(tmp_path, rise, fall):
    figures = read(tmp_path, [sense_enable(), *lines(), output(rise, fall)])
    print(f"read stand-in: delay1 {figures['delay1_ns']:.4f} ns, delay0 {figures['delay0_ns']:.4f} ns")
    assert figures["delay1_ns"] == pytest.approx(rise - SE_RISE[1], abs=TOLERANCE_NS)
    assert figures["delay0_ns"] == pytest.approx(fall - SE_RISE[2], abs=TOLERANCE_NS)


@pytest.mark.parametrize("order", ["given", "swapped"])
def test_each_net_is_taken_at_its_own_read(tmp_path, order):
    # Give the one read the larger net in the first case and the smaller in the second
    levels = dict(LINES)
    if order == "swapped":
        levels = {"bl": (1.10, 1.18, 1.05), "blb": (1.20, 1.15, 1.20), "d": (VDD, VDD, VDD), "db": (1.16, 1.19, 1.10)}
    figures = read(tmp_path, [sense_enable(), *lines(levels), output(3.336, 5.936)])
    print(f"read stand-in, {order}: nets {figures['net0_mv']:.2f} and {figures['net1_mv']:.2f} mV")
    assert figures["net1_mv"] == pytest.approx(net_mv(levels, 1), abs=0.01)
    assert figures["net0_mv"] == pytest.approx(net_mv(levels, 2), abs=0.01)
    assert (net_mv(levels, 1) > net_mv(levels, 2)) == (order == "given")


def test_deck_ramps_give_the_hand_nets(tmp_path):
    # The deck's own sources with its weight w: the zero read keeps (1 - w) of the zero line's
    # fall at SE, and the one read adds w of it to the one line's fall, each over 400 ps
    text = deck_text("sense.sp")
    sources = [line for line in text[:text.index(".control")].splitlines() if re.match(r"v(se|bl|blb|d|db) ", line)]
    assert len(sources) == 5
    figures = read(tmp_path, [*sources, output(3.336, 5.936)])
    weight = deck_weight()
    zero_fall, one_fall = 100 * 400 / 195.1, 100 * 400 / 249.0
    print(f"read stand-in on the deck's ramps, weight {weight:g}: nets {figures['net0_mv']:.2f} and {figures['net1_mv']:.2f} mV")
    assert figures["net0_mv"] == pytest.approx((1 - weight) * zero_fall, abs=0.05)
    assert figures["net1_mv"] == pytest.approx(one_fall + weight * zero_fall, abs=0.05)


def test_output_that_never_moves_gives_no_delay_and_a_wrong_one(tmp_path):
    figures = read(tmp_path, [sense_enable(), *lines(), output(None, None)])
    print(f"read stand-in, DOUT held low: decisions {figures['decision0']:g} and {figures['decision1']:g}")
    assert figures["decision1"] == 0 and figures["decision0"] == 0
    assert "delay1_ns" not in figures and "delay0_ns" not in figures
    assert "net0_mv" in figures and "net1_mv" in figures


def test_output_that_stays_high_gives_no_zero_delay_and_a_wrong_zero(tmp_path):
    figures = read(tmp_path, [sense_enable(), *lines(), output(3.336, None)])
    print(f"read stand-in, DOUT left high: decision0 {figures['decision0']:g}")
    assert figures["decision0"] == 1
    assert "delay0_ns" not in figures
    assert figures["delay1_ns"] == pytest.approx(3.336 - SE_RISE[1], abs=TOLERANCE_NS)


def test_output_high_before_the_one_read_gives_no_one_delay(tmp_path):
    # A first read that came out as a one leaves nothing for the one read to change
    figures = read(tmp_path, [sense_enable(), *lines(), output(0.736, 5.936)])
    print(f"read stand-in, DOUT high from the first read: delay1 printed {'delay1_ns' in figures}")
    assert figures["decision1"] == 1
    assert "delay1_ns" not in figures
    assert "delay0_ns" in figures


@pytest.mark.parametrize("margin, printed", [(0.02, True), (-0.02, False)])
def test_output_just_past_the_decision_time_is_not_a_read(tmp_path, margin, printed):
    decided = SE_FALL[1] - DECIDED_BEFORE
    figures = read(tmp_path, [sense_enable(), *lines(), output(decided - margin, 5.936)])
    print(f"read stand-in: DOUT at {margin:+.2f} ns from the decision time, decision1 {figures['decision1']:g}")
    assert ("delay1_ns" in figures) == printed
    assert figures["decision1"] == (1 if printed else 0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError) as error:
        read(tmp_path, [sense_enable(), *lines()])
    print(f"read stand-in without DOUT: {error.value}")


def test_sense_enable_without_its_third_read_fails(tmp_path):
    points = [(0, 0)]
    for rise, fall in zip(SE_RISE[:2], SE_FALL[:2]):
        points += [(rise - 0.025, 0), (rise + 0.025, VDD), (fall - 0.025, VDD), (fall + 0.025, 0)]
    with pytest.raises(spice.SimulationError) as error:
        read(tmp_path, ["vse se 0 " + pwl(*points), *lines(), output(3.336, 5.936)])
    print(f"read stand-in with two SE pulses: {error.value}")


def test_weight_of_the_deck_is_the_amplifier_weight(frame):
    from capsa.cells.sense_amp import SenseAmp

    value = deck_weight()
    print(f"read bench weight {value:g}, amplifier {SenseAmp(frame).weight:g}")
    assert value == pytest.approx(SenseAmp(frame).weight)


# Offset bench

# Bisection interval after the bench's steps over 200 mV
BISECTION_STEPS = int(re.search(r"^\s*repeat (\d+)$", deck_text("offset.sp"), re.MULTILINE).group(1))
RESOLUTION_MV = 200 / 2 ** BISECTION_STEPS


def offset(folder, comparator: str, dropped: tuple = (), droop_on: int = 0) -> dict:
    """Run the offset bench with its own sources and a behavioural stand-in for the amplifier."""
    text = deck_text("offset.sp").replace(".param droop_on=0", f".param droop_on={droop_on}")
    circuit = [line for line in text[text.index("\n"):text.index(".control")].splitlines()
               if not line.startswith((".lib", "xsense", *dropped))]
    corner = [f".param vdd={VDD:g}", f".param droop={DROOP:g}", f".param bounce={BOUNCE:g}"]
    deck = "\n".join(["Stand-in offset", *corner, *circuit, comparator, control(text), ".end"])
    return printed_figures(spice.run(deck, folder, "standin"))


def comparator(offset_mv: float, slope: float = 1e6, sense: int = 1, low: float = 0.0, high: float = VDD) -> str:
    """DOUT from low to high when BL exceeds BLB by more than the offset, with a tanh edge of the given slope in 1/V."""
    edge = f"tanh({sense}*{slope:g}*(v(bl) - v(blb) - {offset_mv / 1000:g}))"
    return f"bdout dout 0 v = {low:g} + {(high - low) / 2:g}*(1 + {edge})"


@pytest.mark.parametrize("droop_on", [0, 1])
def test_droop_steps_the_supplies_while_the_latch_decides(tmp_path, droop_on):
    # A stand-in whose DOUT swings between its own supplies shows where they stood at each decision
    edge = f"tanh(1e6*(v(bl) - v(blb) - {12.3 / 1000:g}))"
    follower = f"bdout dout 0 v = v(vss) + (v(vdd) - v(vss))/2*(1 + {edge})"
    figures = offset(tmp_path, follower, droop_on=droop_on)
    print(f"offset stand-in, droop_on {droop_on}: ends {figures['dout_low']:.4f} and {figures['dout_high']:.4f} V, offset {figures['offset_mv']:+.4f} mV")
    assert figures["dout_high"] == pytest.approx(VDD - droop_on * DROOP, abs=1e-3)
    assert figures["dout_low"] == pytest.approx(droop_on * BOUNCE, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(12.3, abs=RESOLUTION_MV)


@pytest.mark.parametrize("high, printed", [(1.0, True), (0.99, False)])
def test_ends_under_droop_are_judged_against_the_drooped_rails(tmp_path, high, printed):
    # Under droop the rails stand at 0.05 V and 1.1 V, so a one must read above 0.995 V
    figures = offset(tmp_path, comparator(12.3, low=BOUNCE, high=high), droop_on=1)
    print(f"offset stand-in under droop: one end at {high} V, printed {'offset_mv' in figures}")
    assert ("offset_mv" in figures) == printed


@pytest.mark.parametrize("placed", [12.3, -25.7, 0.0])
def test_search_finds_a_placed_offset(tmp_path, placed):
    figures = offset(tmp_path, comparator(placed))
    print(f"offset stand-in: placed {placed:+.2f} mV, found {figures['offset_mv']:+.4f} mV")
    assert figures["offset_mv"] == pytest.approx(placed, abs=RESOLUTION_MV)
    assert len(spice.printed(figures["output"])["dout_middle"]) == BISECTION_STEPS


@pytest.mark.parametrize("placed, printed", [(99.9, True), (100.1, False), (-99.9, True), (-100.1, False)])
def test_offset_just_past_each_end_prints_nothing(tmp_path, placed, printed):
    figures = offset(tmp_path, comparator(placed))
    print(f"offset stand-in: placed {placed:+.1f} mV, printed {'offset_mv' in figures}")
    assert ("offset_mv" in figures) == printed
    if printed:
        assert figures["offset_mv"] == pytest.approx(placed, abs=RESOLUTION_MV)


def test_inverted_comparator_prints_nothing(tmp_path):
    figures = offset(tmp_path, comparator(0.0, sense=-1))
    print(f"offset stand-in, inverted: printed {'offset_mv' in figures}")
    assert "offset_mv" not in figures


def test_slow_output_is_split_at_half_the_supply(tmp_path):
    # A slope of 100 per V leaves DOUT between 10% and 90% of the supply up to 11 mV from the offset
    figures = offset(tmp_path, comparator(5.0, slope=100))
    print(f"offset stand-in: soft comparator at +5.00 mV, found {figures['offset_mv']:+.4f} mV")
    assert figures["offset_mv"] == pytest.approx(5.0, abs=RESOLUTION_MV)


@pytest.mark.parametrize("low, high, printed", [
    (0.0, 0.91 * VDD, True), (0.0, 0.89 * VDD, False), (0.09 * VDD, VDD, True), (0.11 * VDD, VDD, False),
])
def test_end_short_of_a_rail_prints_nothing(tmp_path, low, high, printed):
    figures = offset(tmp_path, comparator(12.3, low=low, high=high))
    print(f"offset stand-in: a zero at {low:.3f} V and a one at {high:.3f} V, printed {'offset_mv' in figures}")
    assert ("offset_mv" in figures) == printed


def test_output_that_never_changes_prints_nothing(tmp_path):
    figures = offset(tmp_path, "vdout dout 0 0")
    print(f"offset stand-in, DOUT held low: printed {'offset_mv' in figures}")
    assert "offset_mv" not in figures


def test_offset_without_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError) as error:
        offset(tmp_path, "", dropped=("cdout",))
    print(f"offset stand-in without DOUT: {error.value}")


def test_offset_without_a_line_fails(tmp_path):
    with pytest.raises(spice.SimulationError) as error:
        offset(tmp_path, comparator(12.3), dropped=("vblb",))
    print(f"offset stand-in without BLB: {error.value}")
