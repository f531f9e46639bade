"""Butterfly, N-curve and write-trip benches on the schematic cell."""

import pytest

from conftest import REPO
from capsa import spice
from capsa.study import bench, stability

NETLISTS = [REPO / "views" / "bitcell_asym.spice"]
CORNER = bench.read_corner("tt", REPO / "signoff" / "sram.limits.toml")

# Agreement in mV of the bench's square with the search without rotation
SQUARE_TOLERANCE_MV = 1.0

# Distance in mV from the trip at which the held bit line must and must not write
TRIP_MARGIN_MV = 20.0


@pytest.fixture(scope="module")
def butterfly(tmp_path_factory):
    folder = tmp_path_factory.mktemp("butterfly")
    print("stability benches: butterfly at tt on the schematic view")
    output = stability.run_bench(NETLISTS, CORNER, folder, REPO / stability.BUTTERFLY)
    return folder, stability.read_butterfly(output)


@pytest.fixture(scope="module")
def ncurves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ncurve")
    print("stability benches: N-curves at tt on the schematic view")
    return stability.read_ncurves(stability.run_bench(NETLISTS, CORNER, folder, REPO / stability.NCURVE))


@pytest.fixture(scope="module")
def trips(tmp_path_factory):
    folder = tmp_path_factory.mktemp("writetrip")
    print("stability benches: write trip at tt on the schematic view")
    return stability.read_writetrip(stability.run_bench(NETLISTS, CORNER, folder, REPO / stability.WRITETRIP))


@pytest.mark.parametrize("condition", stability.CONDITIONS)
@pytest.mark.parametrize("state", stability.STATES)
def test_square_matches_the_search_without_rotation(butterfly, condition, state):
    folder, butterflies = butterfly
    qb_side, q_side = stability.butterfly_curves(folder / f"{condition}_curves.txt")
    square = stability.largest_square(qb_side, q_side, state, CORNER.vdd)
    print(f"{condition} state {state}: bench {butterflies[condition].snm[state]:.3f} mV, search {square.side * 1000:.3f} mV")
    assert square.side * 1000 == pytest.approx(butterflies[condition].snm[state], abs=SQUARE_TOLERANCE_MV)


def test_lobes_of_the_asymmetric_cell_differ_beyond_the_tolerance(butterfly):
    # A bench that swapped its lobes would fail the comparison above
    _, butterflies = butterfly
    for condition in stability.CONDITIONS:
        zero, one = butterflies[condition].snm
        assert abs(zero - one) > 10 * SQUARE_TOLERANCE_MV


def test_square_is_half_the_diagonal_gap_not_the_gap(butterfly):
    # The rotated gap between the curves is the square's diagonal, larger by the root of two
    folder, butterflies = butterfly
    columns = stability.read_curves(folder / "read_curves.txt")
    diagonal = max(abs(value) for value in columns[9]) * 2 ** 0.5
    assert diagonal * 1000 > 1.3 * max(butterflies["read"].snm)


def test_read_squares_are_smaller_than_hold_squares(butterfly):
    _, butterflies = butterfly
    for state in stability.STATES:
        assert butterflies["read"].snm[state] < butterflies["hold"].snm[state]


def test_svnm_runs_from_the_stable_to_the_metastable_crossing(ncurves):
    for curve in ncurves.values():
        assert len(curve.crossings) == stability.BISTABLE
        assert curve.svnm == pytest.approx(curve.crossings[1] - curve.crossings[0], abs=1e-3)


def test_hold_stable_points_sit_on_the_rails(ncurves):
    for state in stability.STATES:
        low, _, high = ncurves[("hold", state)].crossings
        assert low < 1.0
        assert high > CORNER.vdd * 1000 - 1.0


def held_bit_line_deck(level_mv: float, bit_line: str) -> str:
    """A transient that holds one bit line at a level with the word line high, from the state it would write over."""
    one = bit_line == "bl"
    return "\n".join(
        [
            "Write with a held bit line",
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "vwl wl 0 pwl(0 0 1n 0 1.1n {vdd})",
            f"vbl bl 0 {level_mv / 1000 if one else '{vdd}'}",
            f"vblb blb 0 {'{vdd}' if one else level_mv / 1000}",
            "xcell bl blb wl vdd vss bitcell_asym",
            f".ic v(xcell.q)={'{vdd}' if one else 0} v(xcell.qb)={0 if one else '{vdd}'}",
            ".control",
            "tran 10p 100n uic",
            "let last = length(time) - 1",
            "let q_end = v(xcell.q)[last]",
            "let qb_end = v(xcell.qb)[last]",
            "print q_end qb_end",
            ".endc",
            ".end",
        ]
    )


@pytest.mark.parametrize("figure, bit_line", [("trip_bl_mv", "bl"), ("trip_blb_mv", "blb")])
def test_trip_agrees_with_a_held_bit_line_transient(tmp_path, trips, figure, bit_line):
    trip = trips[figure]
    assert trip is not None and 0 < trip < CORNER.vdd * 1000
    ends = {}
    for name, level in (("below", trip - TRIP_MARGIN_MV), ("above", trip + TRIP_MARGIN_MV)):
        path = tmp_path / f"{name}.sp"
        path.write_text(held_bit_line_deck(level, bit_line))
        print(f"stability benches: {bit_line} held at {level:.1f} mV for 100 ns")
        output = spice.run(bench.deck(NETLISTS, CORNER, path), tmp_path / name, name)
        ends[name] = spice.values(output, ["q_end", "qb_end"])

    # Write below the trip, keep the state above it
    written_node = "qb_end" if bit_line == "bl" else "q_end"
    assert ends["below"][written_node] > CORNER.vdd / 2
    assert ends["above"][written_node] < CORNER.vdd / 2


def test_trip_through_bl_is_not_the_trip_through_blb(trips):
    # The two sides of the asymmetric cell are sized apart, so a swapped sweep would show
    assert abs(trips["trip_bl_mv"] - trips["trip_blb_mv"]) > 2 * TRIP_MARGIN_MV


def test_missing_trip_reads_as_not_written():
    trips = stability.read_writetrip("trip_bl_mv = 5.3e2\n")
    assert trips == {"trip_bl_mv": 530.0, "trip_blb_mv": None}


@pytest.mark.parametrize("output", ["trip_bl_mv = high\n", "trip_bl_mv = nan\n", "trip_bl_mv = 1\ntrip_bl_mv = 2\n"])
def test_garbled_trip_fails(output):
    with pytest.raises(spice.SimulationError):
        stability.read_writetrip(output)


@pytest.mark.parametrize("name", ["two_vectors.txt", "ragged.txt", "words.txt"])
def test_garbled_curve_file_fails(name):
    with pytest.raises(spice.SimulationError):
        stability.butterfly_curves(REPO / "tests" / "cases" / "stability" / name)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        stability.butterfly_curves(tmp_path / "hold_curves.txt")


@pytest.fixture(scope="module")
def upset(tmp_path_factory):
    """Butterfly, N-curves and write trip of a cell whose read loses the one state."""
    folder = tmp_path_factory.mktemp("upset")
    netlists = [REPO / "tests" / "cases" / "stability" / "bitcell_asym_read_upset.spice"]
    print("stability benches: cell with a read upset at tt")
    runs = {}
    for name, deck in (("butterfly", stability.BUTTERFLY), ("ncurve", stability.NCURVE), ("writetrip", stability.WRITETRIP)):
        runs[name] = stability.run_bench(netlists, CORNER, folder / name, REPO / deck)
    return folder, runs


def test_lost_read_state_has_no_square_and_no_margin(upset):
    folder, runs = upset
    butterflies = stability.read_butterfly(runs["butterfly"])
    curves = stability.read_ncurves(runs["ncurve"])
    assert len(butterflies["hold"].crossings) == stability.BISTABLE
    assert len(butterflies["read"].crossings) == stability.MONOSTABLE
    assert butterflies["read"].snm[1] == 0
    assert butterflies["read"].snm[0] > 0
    assert curves[("read", 1)].svnm == 0
    assert curves[("read", 0)].svnm > 0


def test_lone_lobe_matches_the_search_without_rotation(upset):
    folder, runs = upset
    butterflies = stability.read_butterfly(runs["butterfly"])
    qb_side, q_side = stability.butterfly_curves(folder / "butterfly" / "read_curves.txt")
    square = stability.largest_square(qb_side, q_side, 0, CORNER.vdd)
    assert square.side * 1000 == pytest.approx(butterflies["read"].snm[0], abs=SQUARE_TOLERANCE_MV)


def test_cell_that_loses_its_state_prints_no_trip(upset):
    _, runs = upset
    assert stability.read_writetrip(runs["writetrip"]) == {"trip_bl_mv": None, "trip_blb_mv": None}
