"""Tests of the offset sigma's upper bound."""

import json
import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts"))

import offset_bound  # noqa: E402


def write_run(folder, tt=18.4, ff=21.6, samples=40, report=None, values=None):
    """A report and a values table of one run, with the two offset rows."""
    report_path, values_path = folder / "report.json", folder / "values.csv"
    figures = {"spec.offset_sigma": tt, "spec.offset_sigma_ff_hot": ff}
    report_path.write_text(report if report is not None else json.dumps({"figures": figures}))
    lines = ["row,where,value,unit,netlist"]
    lines.append(f'offset_sigma,"tt, sigma of {samples} samples",{tt},mV,layout')
    lines.append(f'offset_sigma_ff_hot,"ff droop_on=0.0 temp=85.0 vdd=1.08, sigma of {samples} samples",{ff},mV,layout')
    values_path.write_text(values if values is not None else "\n".join(lines) + "\n")
    return report_path, values_path


# Chi-square and the bound


@pytest.mark.parametrize("freedom, tabulated", [(1, 0.000982), (9, 2.700), (39, 23.654)])
def test_quantile_agrees_with_the_table(freedom, tabulated):
    value = offset_bound.chi_square_quantile(0.025, freedom)
    print(f"offset bound test: 2.5% point of chi-square with {freedom} degrees: {value:.6g}")
    assert value == pytest.approx(tabulated, rel=2e-3)


def test_quantile_lies_where_the_share_crosses():
    # Just below the point the share is under 2.5%, just past it over
    point = offset_bound.chi_square_quantile(0.025, 39)
    assert offset_bound.lower_gamma(19.5, (point - 0.01) / 2) < 0.025 < offset_bound.lower_gamma(19.5, (point + 0.01) / 2)


def test_bound_agrees_with_a_hand_calculation():
    # 18.4 mV times the square root of 39 over 23.654, by hand 23.627 mV
    bound = offset_bound.upper_bound(18.4, 40)
    print(f"offset bound test: 40 samples at 18.4 mV give {bound:.4f} mV")
    assert bound == pytest.approx(23.627, abs=0.005)


def test_bound_lies_above_the_sigma_and_narrows_with_samples():
    assert 18.4 < offset_bound.upper_bound(18.4, 1000) < offset_bound.upper_bound(18.4, 40) < 1.5 * 18.4


@pytest.mark.parametrize("samples", [1, 0, -3])
def test_fewer_than_two_samples_fail(samples):
    with pytest.raises(offset_bound.BoundError):
        offset_bound.upper_bound(18.4, samples)


@pytest.mark.parametrize("sigma", [0.0, -1.0, float("nan")])
def test_sigma_that_is_no_positive_number_fails(sigma):
    with pytest.raises(offset_bound.BoundError):
        offset_bound.upper_bound(sigma, 40)


# Larger sigma


@pytest.mark.parametrize("tt, ff, expected", [(18.4, 21.6, "offset_sigma_ff_hot"), (21.6, 18.4, "offset_sigma"), (20.0, 20.0, "offset_sigma")])
def test_larger_sigma_is_picked_in_either_order(tt, ff, expected):
    sigmas = {"offset_sigma": (tt, 40), "offset_sigma_ff_hot": (ff, 40)}
    assert offset_bound.larger(sigmas) == expected


def test_table_uses_the_larger_sigma(tmp_path):
    report, values = write_run(tmp_path, tt=18.33, ff=21.63)
    out = tmp_path / "table.rst"
    assert offset_bound.main([str(report), str(values), "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert "Larger sigma, offset_sigma_ff_hot" in text
    assert f"{offset_bound.upper_bound(21.63, 40):.2f} mV" in text


# Missing or garbled input


@pytest.mark.parametrize(
    "report, values, message",
    [
        ("{", None, "report.json"),
        (json.dumps({"figures": {"spec.offset_sigma": 18.4}}), None, "offset_sigma_ff_hot"),
        (json.dumps({"figures": {"spec.offset_sigma": "18.4", "spec.offset_sigma_ff_hot": 21.6}}), None, "no number"),
        (None, "row,where,value,unit,netlist\n", "no sample count"),
        (None, 'row,where,value,unit,netlist\noffset_sigma,"tt",18.4,mV,layout\noffset_sigma_ff_hot,"ff",21.6,mV,layout\n', "no sample count"),
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, report, values, message):
    report_path, values_path = write_run(tmp_path, report=report, values=values)
    with pytest.raises(offset_bound.BoundError, match=message):
        offset_bound.read_sigmas(report_path, values_path)


def test_report_and_values_that_disagree_fail(tmp_path):
    report_path, values_path = write_run(tmp_path)
    values_path.write_text(values_path.read_text().replace(",18.4,", ",18.5,"))
    with pytest.raises(offset_bound.BoundError, match="against"):
        offset_bound.read_sigmas(report_path, values_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(offset_bound.BoundError):
        offset_bound.read_sigmas(tmp_path / "none.json", tmp_path / "none.csv")


def test_one_sample_in_the_run_fails(tmp_path):
    report, values = write_run(tmp_path, samples=1)
    with pytest.raises(offset_bound.BoundError, match="no bound"):
        offset_bound.main([str(report), str(values), "--out", str(tmp_path / "table.rst")])
