"""SNM proof: butterfly crossings against the N-curve."""

import pytest

from conftest import CASES, REPO, load_script, schematic_netlists
from capsa import spice
from capsa.report_figures import ReportError, read_values
from capsa.study import bench, stability

proof = load_script("snm_proof")
STABILITY = CASES / "stability"

# Crossings of a bistable cell in mV, as (Q, QB) from the zero state to the one state
POINTS = ((0.0, 1200.0), (600.0, 520.0), (1200.0, 0.0))


def butterflies(snm=(400.0, 400.0), points=POINTS) -> dict:
    return {condition: stability.Butterfly(condition, points, snm) for condition in stability.CONDITIONS}


def curves(svnm=(500.0, 500.0), points=POINTS, shift: float = 0.0, where=("hold", 0, 1)) -> dict:
    """N-curves whose crossings are the butterfly's, with one crossing moved by shift mV."""
    result = {}
    for condition in stability.CONDITIONS:
        zero = [q for q, _ in points]
        one = [qb for _, qb in reversed(points)]
        if shift and condition == where[0]:
            (zero if where[1] == 0 else one)[where[2]] += shift
        result[(condition, 0)] = stability.NCurve(condition, 0, tuple(zero), svnm[0])
        result[(condition, 1)] = stability.NCurve(condition, 1, tuple(one), svnm[1])
    return result


def test_matching_crossings_pass():
    rows, findings, _ = proof.judge(butterflies(), curves())
    assert len(rows) == 2 * 2 * len(POINTS)
    assert not findings


@pytest.mark.parametrize("state", [0, 1])
def test_crossing_just_inside_the_tolerance_passes(state):
    _, findings, _ = proof.judge(butterflies(), curves(shift=0.99 * proof.TOLERANCE_MV, where=("read", state, 1)))
    assert not findings


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("state", [0, 1])
def test_crossing_just_past_the_tolerance_fails(state, sign):
    moved = curves(shift=sign * 1.01 * proof.TOLERANCE_MV, where=("read", state, 1))
    _, findings, _ = proof.judge(butterflies(), moved)
    assert len(findings) == 1
    assert findings[0].startswith("read crossing 2")


def test_one_state_curve_is_matched_in_reverse_order():
    # The QB crossings of the one-state N-curve rise from the one state to the zero state
    _, findings, _ = proof.judge(butterflies(), curves(shift=1.01 * proof.TOLERANCE_MV, where=("hold", 1, 0)))
    assert len(findings) == 1
    assert findings[0].startswith("hold crossing 3, QB")


def test_worst_is_the_larger_distance_in_either_order():
    for small, large in (("hold", "read"), ("read", "hold")):
        moved = curves(shift=0.2, where=(small, 0, 1))
        moved[(large, 0)] = stability.NCurve(large, 0, (0.0, 600.5, 1200.0), 500.0)
        _, _, worst = proof.judge(butterflies(), moved)
        assert worst[0] == f"{large} crossing 2, Q"
        assert worst[3] == pytest.approx(-0.5)


def test_word_line_levels_that_are_swapped_fail():
    # The hold N-curve's points against the read butterfly's are hundreds of mV apart
    read_points = ((164.6, 1200.0), (684.0, 519.7), (1200.0, 141.4))
    cells = butterflies()
    cells["read"] = stability.Butterfly("read", read_points, (234.0, 203.0))
    _, findings, _ = proof.judge(cells, curves())
    assert findings


def test_unequal_crossing_counts_fail():
    lone = curves()
    lone[("read", 1)] = stability.NCurve("read", 1, (140.0,), 0.0)
    with pytest.raises(proof.ProofError):
        proof.judge(butterflies(), lone)


@pytest.mark.parametrize("snm, svnm", [((300.0, 0.0), (450.0, 0.0)), ((0.0, 300.0), (0.0, 450.0))])
def test_lone_lobe_with_its_own_margin_passes(snm, svnm):
    lone = ((0.0, 1200.0),) if snm[0] else ((1200.0, 0.0),)
    _, findings, _ = proof.judge(butterflies(snm, lone), curves(svnm, lone))
    assert not findings


@pytest.mark.parametrize("snm, svnm", [((300.0, 0.0), (0.0, 450.0)), ((0.0, 300.0), (450.0, 0.0))])
def test_margin_of_the_other_lobe_fails(snm, svnm):
    lone = ((0.0, 1200.0),) if snm[0] else ((1200.0, 0.0),)
    _, findings, _ = proof.judge(butterflies(snm, lone), curves(svnm, lone))
    assert any("SVNM" in finding for finding in findings)


def test_missing_n_curve_fails():
    partial = curves()
    del partial[("hold", 1)]
    with pytest.raises(proof.ProofError):
        proof.judge(butterflies(), partial)


def test_rows_without_corners_are_judged_at_every_corner():
    limits = bench.read_limits(REPO / "signoff" / "sram.limits.toml")
    every = [corner["name"] for corner in limits["corner"]]
    corners = proof.judged_corners(limits)
    assert corners["read_snm1"] == every
    assert "ss_slow" not in corners["hold_snm1"]
    assert "read_snm1_mc" not in corners


@pytest.mark.parametrize("name", ["garbled_values.csv", "no_header_values.csv", "short_values.csv", "nan_values.csv"])
def test_garbled_values_file_fails(name):
    with pytest.raises(ReportError):
        read_values(STABILITY / name)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReportError):
        read_values(tmp_path / "values.csv")


def test_quoted_place_with_a_comma_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset_sigma,"tt, sigma of 40 samples",18.3767,mV,layout\nhold_snm0,tt,526.65,mV,layout\n')
    values = read_values(path)
    print(f"values with a quoted place: {values}")
    assert values == {("offset_sigma", "tt, sigma of 40 samples"): pytest.approx(18.3767), ("hold_snm0", "tt"): pytest.approx(526.65)}


def test_values_file_is_read_by_row_and_place():
    values = read_values(STABILITY / "values.csv")
    assert values[("hold_snm0", "tt")] == pytest.approx(518.2656)
    assert values[("hold_snm0_mc", "tt sample 2")] == pytest.approx(520.9832)


@pytest.mark.parametrize(
    "output",
    [
        "hold_crossings = 3\n",
        "hold_crossings = 2\nread_crossings = 3\n",
        "hold_crossings = 2.5\n",
        "hold_crossings = 1\nhold_cross1_q_mv = 1.0\nhold_cross1_qb_mv = nan\nhold_snm0_mv = 400\nhold_snm1_mv = 0\n",
    ],
)
def test_missing_or_garbled_butterfly_output_fails(output):
    with pytest.raises(spice.SimulationError):
        stability.read_butterfly(output)


def test_missing_n_curve_output_fails():
    with pytest.raises(spice.SimulationError):
        stability.read_ncurves("hold_ncurve0_crossings = 3\nhold_ncurve0_cross1_mv = 1\n")


def one_corner_limits(tmp_path):
    """The locked limits with tt as the only corner."""
    text = (REPO / "signoff" / "sram.limits.toml").read_text()
    kept = []
    for block in text.split("\n\n"):
        if "[[corner]]" in block and 'name = "tt"\n' not in block:
            continue
        kept.append(block)
    path = tmp_path / "limits.toml"
    path.write_text("\n\n".join(kept).replace('corners = ["tt", "ff", "ss", "fs", "sf", "tt_hot"]', 'corners = ["tt"]'))
    return path


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """The proof at tt on the schematic view, with values of its own butterfly run."""
    folder = tmp_path_factory.mktemp("snm")
    netlists = schematic_netlists(folder)
    limits = one_corner_limits(folder)
    print("snm proof: butterfly at tt on the schematic view")
    output = stability.run_bench([netlists / "bitcell_asym.spice"], bench.read_corner("tt", limits), folder / "own", REPO / stability.BUTTERFLY)
    figures = stability.snm_figures(stability.read_butterfly(output))
    return folder, netlists, limits, figures


def values_file(folder, figures: dict, change: float = 0.0):
    lines = ["row,where,value,unit,netlist"]
    for condition in stability.CONDITIONS:
        for state in stability.STATES:
            value = figures[f"{condition}_snm{state}_mv"] + (change if (condition, state) == ("read", 1) else 0.0)
            lines.append(f"{condition}_snm{state},tt,{value:.4f},mV,layout")
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_proof_passes_on_the_schematic_cell(schematic_run, monkeypatch):
    folder, netlists, limits, figures = schematic_run
    monkeypatch.chdir(REPO)
    values = values_file(folder, figures)
    assert proof.main([str(values), str(netlists), "--limits", str(limits), "--folder", str(folder / "pass")]) == 0


def test_proof_fails_when_signoff_judged_another_snm(schematic_run, monkeypatch):
    folder, netlists, limits, figures = schematic_run
    monkeypatch.chdir(REPO)
    values = values_file(folder, figures, change=2 * proof.REPORT_TOLERANCE_MV)
    assert proof.main([str(values), str(netlists), "--limits", str(limits), "--folder", str(folder / "differs")]) == 1


def test_proof_fails_without_the_netlist(schematic_run, monkeypatch, tmp_path):
    folder, _, limits, figures = schematic_run
    monkeypatch.chdir(REPO)
    values = values_file(folder, figures)
    assert proof.main([str(values), str(tmp_path), "--limits", str(limits), "--folder", str(folder / "missing")]) == 1
