"""Leakage proof: operating point against a long transient."""

import json

import pytest

from conftest import CASES, REPO, load_script
from capsa.report_figures import ReportError, read_figures
from capsa.study import bench, leakage_bench

proof = load_script("leakage_proof")
PROOF = CASES / "proof"


def figures(deviation: float = 0.0, name: str = "leak0_asym_pa") -> dict:
    """Operating points of 100 pA with equal transient averages, but one off by deviation."""
    values = {}
    for figure in leakage_bench.LEAKAGE_FIGURES:
        values[figure] = 100.0
        values[leakage_bench.transient_name(figure)] = 100.0
    values[name] = 100.0 * (1 + deviation)
    values["ratio0"], values["ratio1"] = 0.7, 2.4
    return values


def test_equal_pairs_pass():
    rows, misses, _ = proof.judge(figures())
    assert len(rows) == len(leakage_bench.LEAKAGE_FIGURES)
    assert not misses


def test_pair_just_inside_the_tolerance_passes():
    _, misses, _ = proof.judge(figures(0.99 * proof.TOLERANCE))
    assert not misses


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_just_past_the_tolerance_fails_in_both_senses(sign):
    _, misses, _ = proof.judge(figures(sign * 1.01 * proof.TOLERANCE))
    assert [row[0] for row in misses] == ["leak0_asym_pa"]


def test_transient_above_or_below_the_operating_point_fails():
    high = figures()
    high["leak1_sym_tran_pa"] = 100.0 * (1 + 2 * proof.TOLERANCE)
    low = figures()
    low["leak1_sym_tran_pa"] = 100.0 * (1 - 2 * proof.TOLERANCE)
    for values in (high, low):
        _, misses, _ = proof.judge(values)
        assert [row[0] for row in misses] == ["leak1_sym_pa"]


def test_worst_is_the_larger_deviation_in_either_order():
    first, second = leakage_bench.LEAKAGE_FIGURES[0], leakage_bench.LEAKAGE_FIGURES[-1]
    for small, large in ((first, second), (second, first)):
        values = figures(0.002, small)
        values[large] = 100.0 * (1 - 0.005)
        _, _, worst = proof.judge(values)
        assert worst[0] == large


@pytest.mark.parametrize("value", [None, "137", float("nan"), float("inf"), 0.0, -5.0, True])
def test_missing_or_garbled_figure_fails(value):
    values = figures()
    if value is None:
        del values["leak0_peer_tran_pa"]
    else:
        values["leak0_peer_tran_pa"] = value
    with pytest.raises(proof.ProofError):
        proof.judge(values)


def report(tmp_path, leak0: float, leak1: float):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.leak0_ratio": leak0, "spec.leak1_ratio": leak1}}))
    return read_figures(path)


def test_ratio_that_signoff_judged_alike_passes(tmp_path):
    assert not proof.report_misses(figures(), report(tmp_path, 0.7, 2.4))


@pytest.mark.parametrize("scale", [1 + 1.01 * proof.REPORT_TOLERANCE, 1 - 1.01 * proof.REPORT_TOLERANCE])
def test_ratio_just_past_the_report_tolerance_fails(tmp_path, scale):
    assert proof.report_misses(figures(), report(tmp_path, 0.7 * scale, 2.4)) == [
        f"leak0_ratio: signoff {0.7 * scale:.5g} against 0.7 in this run"
    ]


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_figures(tmp_path / "absent.json")


@pytest.mark.parametrize("name, phrase", [("garbled_report", "can't be read"), ("no_figures_report", "no figures")])
def test_garbled_report_fails(name, phrase):
    with pytest.raises(ReportError, match=phrase):
        read_figures(PROOF / f"{name}.json")


def test_report_without_the_row_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.leak1_ratio": 2.4}}))
    with pytest.raises(proof.ProofError, match="spec.leak0_ratio"):
        proof.report_misses(figures(), read_figures(path))


def test_proof_passes_on_the_schematic_cells(tmp_path, monkeypatch):
    # Judge the schematic views against a report holding their own ratios
    monkeypatch.chdir(REPO)
    corner = bench.read_corner("tt_hot")
    print("leakage proof: schematic cells at tt_hot")
    run = leakage_bench.run([REPO / "views" / f"{cell}.spice" for cell in proof.CELLS], corner, tmp_path / "first")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.leak0_ratio": run["ratio0"], "spec.leak1_ratio": run["ratio1"]}}))
    assert proof.main([str(path), str(REPO / "views"), "--folder", str(tmp_path / "proof")]) == 0


def test_proof_fails_without_netlists(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.leak0_ratio": 0.7, "spec.leak1_ratio": 2.4}}))
    assert proof.main([str(path), str(tmp_path), "--folder", str(tmp_path / "proof")]) == 1
