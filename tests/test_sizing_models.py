"""Device models of the hand sizing and their fit."""

import math

import pytest

from conftest import CASES
from capsa.sizing import fit
from capsa.sizing.devices import ModelError, load_models, locate, model_for

MODELS = CASES / "models"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def models():
    return load_models()


def test_committed_models_cover_both_devices_at_both_temperatures(models):
    assert set(models) == {(NMOS, 27.0), (NMOS, 85.0), (PMOS, 27.0), (PMOS, 85.0)}


def test_fit_reproduces_the_committed_models(tmp_path, models):
    print("models: fitting afresh from ngspice DC points")
    fresh = {(model.device, model.temperature): model for model in fit.fit(tmp_path)}
    for key, model in models.items():
        for name, grid in model.grids.items():
            for row, fresh_row in zip(grid, fresh[key].grids[name]):
                for value, fresh_value in zip(row, fresh_row):
                    assert fresh_value == pytest.approx(value, rel=1e-5, abs=1e-9), f"{key} {name}"


def test_nmos_leaks_more_at_longer_length(models):
    nmos = model_for(models, NMOS, 85)
    assert nmos.off_current(0.3, 1.0) > 10 * nmos.off_current(0.3, 0.13)
    assert nmos.off_current(0.3, 10.0) < nmos.off_current(0.3, 1.0)


def test_pmos_leaks_less_at_longer_length(models):
    pmos = model_for(models, PMOS, 85)
    lengths = [0.13, 0.3, 1.0, 10.0]
    currents = [pmos.off_current(0.3, length) for length in lengths]
    assert currents == sorted(currents, reverse=True)


def test_leakage_rises_with_temperature(models):
    for device in (NMOS, PMOS):
        assert model_for(models, device, 85).off_current(0.15, 0.13) > 5 * model_for(models, device, 27).off_current(0.15, 0.13)


def test_grid_point_returns_its_own_values(models):
    nmos = model_for(models, NMOS, 85)
    values = nmos.parameters(0.3, 0.5)
    row, column = nmos.widths.index(0.3), nmos.lengths.index(0.5)
    for name, grid in nmos.grids.items():
        assert values[name] == pytest.approx(grid[row][column])


def test_on_current_falls_with_length_and_rises_with_width(models):
    for device in (NMOS, PMOS):
        model = model_for(models, device, 27)
        assert model.on_current(0.3, 0.13) > model.on_current(0.3, 0.5) > model.on_current(0.3, 2.0)
        assert model.on_current(1.0, 0.13) > model.on_current(0.3, 0.13)


def test_alpha_power_is_zero_below_its_threshold_and_linear_below_the_knee(models):
    nmos = model_for(models, NMOS, 27)
    assert nmos.alpha_power_current(0.3, 0.13, 0.0, 1.2) == 0.0
    assert nmos.alpha_power_current(0.3, 0.13, 1.2, 0.05) < nmos.alpha_power_current(0.3, 0.13, 1.2, 0.1) < nmos.on_current(0.3, 0.13)


@pytest.mark.parametrize("width, length, parameter", [(0.1, 0.13, "width"), (2.5, 0.13, "width"), (0.3, 0.12, "length"), (0.3, 12.0, "length")])
def test_size_outside_the_grid_fails(models, width, length, parameter):
    with pytest.raises(ModelError, match=f"{parameter} = "):
        model_for(models, NMOS, 85).off_current(width, length)


def test_unfitted_temperature_fails(models):
    with pytest.raises(ModelError, match="fitted temperatures"):
        model_for(models, NMOS, 125)


def test_locate_finds_the_interval_in_log_length():
    assert locate((0.13, 1.0, 10.0), 0.13) == (0, 0.0)
    index, fraction = locate((0.13, 1.0, 10.0), math.sqrt(10.0))
    assert index == 1 and fraction == pytest.approx(0.5)


def test_small_case_interpolates_between_its_corners():
    model = load_models(MODELS / "small.toml")[(NMOS, 85.0)]
    middle = model.parameters(0.3, math.sqrt(0.13))
    assert middle["threshold"] == pytest.approx(0.32)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load_models(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "name, phrase",
    [
        ("garbled", "can't be read"),
        ("no_model", "holds no"),
        ("missing_grid", "missing ['saturation_voltage']"),
        ("unknown_key", "unknown keys corner"),
        ("short_row", "is not 2 by 2"),
        ("falling_lengths", "lengths must rise"),
        ("string_value", "not a finite number"),
        ("twice", "twice"),
        ("wrong_device", "is not one of"),
    ],
)
def test_broken_models_file_fails(name, phrase):
    path = MODELS / f"{name}.toml"
    assert path.read_text().startswith("# ")
    with pytest.raises(ModelError) as error:
        load_models(path)
    assert phrase in str(error.value)


def test_alpha_fit_refuses_ratios_that_no_threshold_fits():
    with pytest.raises(fit.FitError, match="no alpha-power threshold"):
        fit.solve_alpha(0.9, 0.1)


def test_fit_refuses_a_wrong_sign():
    raw = {fit.value_name(NMOS, 0, point, quantity): 1e-9 for point in fit.POINTS for quantity in fit.QUANTITIES}
    raw[fit.value_name(NMOS, 0, "off", "channel")] = -1e-10
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.magnitudes(NMOS, 0, (0.3, 0.13), raw)
