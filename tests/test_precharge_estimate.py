"""Precharge hand estimate."""

import math

import pytest

from conftest import load_script
from capsa import spice
from capsa.study import bench

precharge_estimate = load_script("precharge_estimate")
Drive = precharge_estimate.Drive


def test_estimate_follows_the_two_phases():
    drive = Drive(full=100e-6, half=80e-6, near=15e-6)
    first, second = precharge_estimate.estimate(drive, 1.2, 30.0)
    assert first == pytest.approx(30e-15 * 0.6 / 90e-6)
    assert second == pytest.approx(0.06 / 15e-6 * 30e-15 * math.log(10))


def test_doubled_load_doubles_and_doubled_drive_halves_the_time():
    drive = Drive(full=100e-6, half=80e-6, near=15e-6)
    base = sum(precharge_estimate.estimate(drive, 1.2, 30.0))
    assert sum(precharge_estimate.estimate(drive, 1.2, 60.0)) == pytest.approx(2 * base)
    stronger = Drive(full=200e-6, half=160e-6, near=30e-6)
    assert sum(precharge_estimate.estimate(stronger, 1.2, 30.0)) == pytest.approx(base / 2)


def test_pull_up_at_ss_slow_is_weaker_than_at_tt(tmp_path):
    slow = precharge_estimate.measure(bench.read_corner("ss_slow", bench.LIMITS), tmp_path / "slow")
    typical = precharge_estimate.measure(bench.read_corner("tt", bench.LIMITS), tmp_path / "typical")
    print(f"precharge estimate: ss_slow {slow}, tt {typical}")
    assert 0 < slow.near < slow.half < slow.full < typical.full


def test_run_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(precharge_estimate.spice, "run", lambda deck, folder, name: "full = 1e-4\nhalf = garbled\n")
    with pytest.raises(spice.SimulationError):
        precharge_estimate.measure(bench.read_corner("tt", bench.LIMITS), tmp_path)
    assert precharge_estimate.main(["--corner", "nokit_corner", "--folder", str(tmp_path)]) == 1


def test_stack_estimate_is_charge_over_mean_current():
    assert precharge_estimate.stack_estimate(120e-6, 100e-6, 1.2, 30.0) == pytest.approx(30e-15 * 0.6 / 110e-6)
    assert precharge_estimate.stack_estimate(240e-6, 200e-6, 1.2, 30.0) == pytest.approx(30e-15 * 0.6 / 220e-6)


def test_write_stack_drives_less_at_half_the_supply(tmp_path):
    full, half = precharge_estimate.measure_stack(bench.read_corner("ss_slow", bench.LIMITS), tmp_path)
    print(f"write stack at ss_slow: {full * 1e6:.1f} and {half * 1e6:.1f} uA")
    assert 0 < half < full
