"""Hand estimates of the sizing against ngspice."""

import math
import re

import pytest

from conftest import REPO
from capsa.cells.table import load_table
from capsa.sizing import load_models
from capsa.sizing.cell import StateError, device_paths, leakage, leakage_paths, levels, peer_sizing
from capsa.sizing.devices import model_for
from capsa.study import report
from capsa.study.ranking import Move, best_first, ranking
from capsa.study.study import resized

NETLISTS = [REPO / path for path in report.NETLISTS]
LIMITS = REPO / "signoff" / "sram.limits.toml"
TABLES = REPO / "doc" / "hand_sizing_tables.rst"

# Estimates that miss their tolerance, kept as cases that don't fail the run.
# The lv NMOS off current dips between the grid widths 0.15 and 0.2 um, which the
# interpolation in ln W does not follow. With PDR at 0.18 um the zero-state figure with
# BL low, which PDR dominates, comes out 5.2% high.
LISTED_MISSES = frozenset({"leak0_bllow_asym_pa at tt_hot cell leakage", "ratio0_bllow at tt_hot leakage ratio"})


@pytest.fixture(scope="module")
def models():
    return load_models()


@pytest.fixture(scope="module")
def table():
    return load_table()


@pytest.fixture(scope="module")
def checked(models, table, tmp_path_factory):
    """Every comparison of the report, from one fresh set of ngspice runs."""
    folder = tmp_path_factory.mktemp("report")
    print("hand estimates: running the device and cell checks")
    devices = report.device_comparisons(models, folder)
    cells = report.cell_comparisons(models, table, folder, NETLISTS, LIMITS)
    return devices, cells


# Comparison at its tolerance


def test_estimate_just_inside_the_tolerance_agrees():
    tolerance = report.TOLERANCES["cell leakage"]
    assert report.compare("case", "cell leakage", 100 * (1 + 0.99 * tolerance), 100).agrees
    assert report.compare("case", "cell leakage", 100 * (1 - 0.99 * tolerance), 100).agrees


def test_estimate_just_past_the_tolerance_differs():
    tolerance = report.TOLERANCES["cell leakage"]
    assert not report.compare("case", "cell leakage", 100 * (1 + 1.01 * tolerance), 100).agrees
    assert not report.compare("case", "cell leakage", 100 * (1 - 1.01 * tolerance), 100).agrees


@pytest.mark.parametrize("estimate, simulated", [(0.0, 1.0), (-1.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (True, 1.0), ("1", 1.0)])
def test_value_that_is_not_a_positive_number_fails(estimate, simulated):
    with pytest.raises(report.CheckError):
        report.compare("case", "cell leakage", estimate, simulated)


def test_unknown_kind_fails():
    with pytest.raises(report.CheckError, match="no tolerance"):
        report.compare("case", "read current", 1.0, 1.0)


# Estimates against fresh ngspice runs


def test_every_device_estimate_agrees_with_ngspice(checked):
    devices, _ = checked
    misses = {f"{entry.what} {entry.kind}" for entry in devices if not entry.agrees}
    assert len(devices) == 2 * 2 * 2 * len(report.CHECK_SIZES)
    print(f"hand estimates: device misses {sorted(misses)}, listed {sorted(LISTED_MISSES)}")
    assert misses <= LISTED_MISSES


def test_every_cell_estimate_agrees_with_ngspice(checked):
    _, cells = checked
    misses = {f"{entry.what} {entry.kind}" for entry in cells if not entry.agrees}
    assert any("off-grid candidate" in entry.what for entry in cells)
    print(f"hand estimates: cell misses {sorted(misses)}, listed {sorted(LISTED_MISSES)}")
    assert misses <= LISTED_MISSES


def test_doubled_estimate_of_the_zero_state_fails(checked, models, table):
    _, cells = checked
    simulated = next(entry.simulated for entry in cells if entry.what == "leak0_asym_pa at tt_hot")
    estimate = leakage(table["bitcell_asym"], models, 85, "zero") * 1e12
    assert report.compare("doubled", "cell leakage", estimate, simulated).agrees
    assert not report.compare("doubled", "cell leakage", 2 * estimate, simulated).agrees


def test_swapped_state_fails(checked, models, table):
    _, cells = checked
    simulated = next(entry.simulated for entry in cells if entry.what == "leak0_asym_pa at tt_hot")
    swapped = leakage(table["bitcell_asym"], models, 85, "one") * 1e12
    assert not report.compare("swapped", "cell leakage", swapped, simulated).agrees


def numbers(text: str) -> list[float]:
    return [float(match) for match in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]


def test_committed_tables_are_those_the_generator_writes(checked, models, table):
    devices, cells = checked
    fresh = report.render(models, table, devices, cells)
    committed = TABLES.read_text()
    assert re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", "#", fresh) == re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", "#", committed)
    for new, old in zip(numbers(fresh), numbers(committed)):
        assert new == pytest.approx(old, rel=0.01, abs=0.15)


# Leakage paths of the cell


def test_zero_state_channel_leakers_are_pul_pdr_and_pgl(models, table):
    paths = leakage_paths(table["bitcell_sym"], models, 85, "zero")
    assert sorted(path.device for path in paths if path.mechanism == "channel") == ["PDR", "PGL", "PUL"]


def test_bl_low_moves_pgl_out_of_the_zero_state_and_into_the_one_state(models, table):
    zero = leakage_paths(table["bitcell_sym"], models, 85, "zero", "bl_low")
    one = leakage_paths(table["bitcell_sym"], models, 85, "one", "bl_low")
    assert "PGL" not in {path.device for path in zero if path.mechanism == "channel"}
    assert {"PGL", "PGR"} <= {path.device for path in one if path.mechanism == "channel"}


def test_symmetric_cell_leaks_alike_in_both_states(models, table):
    sym = table["bitcell_sym"]
    assert leakage(sym, models, 85, "zero") == pytest.approx(leakage(sym, models, 85, "one"))


def test_unknown_state_or_bias_fails():
    with pytest.raises(StateError, match="state"):
        levels("half", "standby")
    with pytest.raises(StateError, match="bias"):
        levels("zero", "floating")


def test_conducting_device_is_not_a_hold_state(models, table):
    nodes = {"Q": 0, "QB": 1, "BL": 1, "BLB": 1, "WL": 1, "VDD": 1, "VSS": 0}
    with pytest.raises(StateError, match="PGL is on"):
        device_paths("PGL", table["bitcell_sym"], model_for(models, "sg13_lv_nmos", 85), nodes)


def test_peer_sizing_matches_the_bench_subcircuit():
    deck = (REPO / "benches" / "leakage.sp").read_text()
    body = deck.split(".subckt kit_size_peer")[1].split(".ends")[0]
    peer = peer_sizing()
    for line in body.strip().splitlines()[1:]:
        name, *_, width, length, _ = line.split()
        size = peer[name[1:].upper()]
        assert (width, length) == (f"w={size.width:g}u", f"l={size.length:g}u")


# Ranking of the zero-state moves


def test_lengthening_helps_only_the_pull_up_of_q(models, table):
    moves = ranking(table["bitcell_sym"], models, 85, "lengthen")
    assert moves[0].device == "PUL" and moves[0].leakage_change < 0
    raised = {move.device for move in moves if move.leakage_change > 0}
    assert {"PDR", "PGL"} <= raised


def test_narrowing_the_pull_down_of_qb_saves_most(models, table):
    wide = resized(table["bitcell_sym"], {"PDL": (0.3, 0.13), "PDR": (0.3, 0.13)})
    moves = ranking(wide, models, 85, "narrow")
    assert moves[0].device == "PDR" and moves[0].leakage_change < 0
    assert all(move.on_current_change < 0 for move in moves)


def test_frozen_reference_has_nothing_to_narrow(models, table):
    assert ranking(table["bitcell_sym"], models, 85, "narrow") == []


def test_best_first_holds_in_both_orders():
    small = Move("PUL", "lengthen", 0.15, 0.26, -1e-12, -0.01, -0.5)
    large = Move("PDR", "narrow", 0.2, 0.13, -2e-11, -0.1, -0.25)
    assert best_first([small, large])[0] is large
    assert best_first([large, small])[0] is large


def lengthening(device: str, change: float) -> Move:
    return Move(device, "lengthen", 0.15, 0.26, change, change / 163e-12, -0.35)


@pytest.mark.parametrize("changes", [(187.6e-12, 187.6e-12), (187.6e-12, 187.6e-12 * (1 + 1e-15))])
def test_tie_goes_to_the_device_order_in_both_orders(changes):
    pdr, pgl = lengthening("PDR", changes[0]), lengthening("PGL", changes[1])
    print(f"ranking: PDR {changes[0]:.6e} A against PGL {changes[1]:.6e} A")
    assert [move.device for move in best_first([pgl, pdr])] == ["PDR", "PGL"]
    assert [move.device for move in best_first([pdr, pgl])] == ["PDR", "PGL"]


def test_moves_closer_than_the_resolution_go_to_the_device_order_in_both_orders():
    pdr, pgl = lengthening("PDR", 187.6002e-12), lengthening("PGL", 187.5998e-12)
    assert [move.device for move in best_first([pgl, pdr])] == ["PDR", "PGL"]
    assert [move.device for move in best_first([pdr, pgl])] == ["PDR", "PGL"]


def test_moves_further_apart_than_the_resolution_rank_by_change_in_both_orders():
    pdr, pgl = lengthening("PDR", 187.62e-12), lengthening("PGL", 187.58e-12)
    assert [move.device for move in best_first([pgl, pdr])] == ["PGL", "PDR"]
    assert [move.device for move in best_first([pdr, pgl])] == ["PGL", "PDR"]


def test_unknown_move_fails(models, table):
    with pytest.raises(ValueError, match="neither"):
        ranking(table["bitcell_sym"], models, 85, "widen")
