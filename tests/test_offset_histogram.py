"""Offset histogram: reading signoff's offset runs and the statistics it states."""

import math

import pytest
from PIL import Image

from conftest import load_script

histogram = load_script("offset_histogram")

HEADER = "row,where,value,unit,netlist\n"


def runs_folder(folder, values: list, extra: str = ""):
    """A spec/offset folder with one run log per sample, as signoff leaves it."""
    runs = folder / "offset"
    for index, value in enumerate(values, start=1):
        run = runs / f"tt_sample_{index}"
        run.mkdir(parents=True)
        text = f"offset_mv = {value}\n" if value is not None else "offset: the ends read 0.6 V\n"
        (run / "run.log").write_text(f"Circuit: Sense amplifier offset\n{text}{extra}")
    return runs


def values_file(folder, sigma: float | str):
    path = folder / "values.csv"
    path.write_text(HEADER + f'offset_sigma,"tt, sigma of 40 samples",{sigma},mV,layout\nhold_snm0,tt,526.6,mV,layout\n')
    return path


def test_sigma_is_the_sample_sigma_of_a_hand_set(tmp_path):
    figures = histogram.statistics(histogram.read_offsets(runs_folder(tmp_path, [1.0, -3.0, 5.0, 1.0])))
    print(f"offset_histogram case: mean {figures['mean']}, sigma {figures['sigma']}")
    assert figures["count"] == 4
    assert figures["mean"] == pytest.approx(1.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(32 / 3))


@pytest.mark.parametrize("values", [[-4.0, 2.0, 7.5], [7.5, 2.0, -4.0]])
def test_extremes_in_either_order(tmp_path, values):
    figures = histogram.statistics(histogram.read_offsets(runs_folder(tmp_path, values)))
    assert figures["low"][1] == -4.0 and figures["high"][1] == 7.5
    assert figures["low"][0] == values.index(-4.0) + 1 and figures["high"][0] == values.index(7.5) + 1


def test_equal_extremes_go_to_the_lower_sample(tmp_path):
    figures = histogram.statistics(histogram.read_offsets(runs_folder(tmp_path, [3.0, -1.0, 3.0, -1.0])))
    assert figures["low"] == (2, -1.0) and figures["high"] == (1, 3.0)


def test_spice_numbers_are_read(tmp_path):
    offsets = histogram.read_offsets(runs_folder(tmp_path, ["-2.976070000e+01", "1.5e+00"]))
    assert offsets == {1: pytest.approx(-29.7607), 2: pytest.approx(1.5)}


@pytest.mark.parametrize(
    "values, extra, message",
    [
        ([2.0, None], "", "not once"),
        ([2.0, "abc"], "", "not a number"),
        ([2.0, 3.0], "offset_mv = 4.0\n", "not once"),
        ([2.0], "", "too few"),
    ],
)
def test_garbled_runs_fail(tmp_path, values, extra, message):
    with pytest.raises(histogram.HistogramError, match=message):
        histogram.read_offsets(runs_folder(tmp_path, values, extra))


def test_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(histogram.HistogramError, match="missing"):
        histogram.read_offsets(tmp_path / "none")
    runs = runs_folder(tmp_path, [1.0, 2.0])
    (runs / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(histogram.HistogramError, match="missing"):
        histogram.read_offsets(runs)


@pytest.mark.parametrize("judged, code", [(1.4142, 0), (1.4052, 0), (1.4252, 1), (0.7071, 1), (2.8284, 1)])
def test_sigma_must_agree_with_signoffs(tmp_path, capsys, judged, code):
    # Offsets of 1 and 3 mV give a sample sigma of 1.4142 mV; the agreement is 0.01 mV
    runs = runs_folder(tmp_path, [1.0, 3.0])
    out = tmp_path / "offset.png"
    assert histogram.main([str(runs), str(values_file(tmp_path, judged)), "--out", str(out)]) == code
    print(capsys.readouterr().out)
    assert out.exists() == (code == 0)


def test_main_writes_a_png_that_names_its_generator(tmp_path, capsys):
    out = tmp_path / "offset.png"
    runs = runs_folder(tmp_path, [1.0, -2.0, 0.5, 3.0])
    sigma = histogram.statistics(histogram.read_offsets(runs))["sigma"]
    assert histogram.main([str(runs), str(values_file(tmp_path, sigma)), "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    assert Image.open(out).info["Software"] == histogram.GENERATOR


@pytest.mark.parametrize("sigma", ["abc", None])
def test_garbled_or_missing_values_fail(tmp_path, capsys, sigma):
    runs = runs_folder(tmp_path, [1.0, 3.0])
    values = values_file(tmp_path, sigma) if sigma else tmp_path / "none.csv"
    assert histogram.main([str(runs), str(values), "--out", str(tmp_path / "offset.png")]) == 1
    assert "FAIL" in capsys.readouterr().out
