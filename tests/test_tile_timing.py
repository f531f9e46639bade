"""Step comparison and run checks of the tile and slice timing."""

import math
import subprocess
import tomllib

import pytest

from conftest import load_script

timing = load_script("tile_timing")

DECK = "title\n.control\ntran 10p 4.93n 0 10p\nmeas tran x find v(a) at=1n\n.endc\n"


TRIALS = {trial.name: trial for trial in timing.tile_read_deck.TRIALS}


def figures(trial=timing.tile_read_deck.TILE, scale: float = 1.0) -> dict:
    """Every figure of the trial's bench, each a distinct value, times scale."""
    return {name: scale * (index + 1) for index, name in enumerate(timing.tile_read_deck.figures(trial))}


def printed(values: dict) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


# Configuration of each trial

@pytest.mark.parametrize("name, parasitics, bench, deck", [("tile", "c", "tileread", "benches/tile_read.sp"), ("slice", "rc", "sliceread", "benches/slice_read.sp")])
def test_configuration_asks_for_the_trial_extraction(name, parasitics, bench, deck):
    print(f"test_tile_timing: configuration of the {name}")
    trial = TRIALS[name]
    configuration = tomllib.loads(timing.configuration(trial))
    assert configuration["name"] == f"timing_{name}"
    assert configuration["library"]["cells"] == [trial.cell]
    assert configuration["library"]["parasitics"] == parasitics
    assert configuration["bench"] == [{"name": bench, "deck": deck}]


# Deck at each step

def test_deck_is_set_to_each_step_and_counts_its_transient(tmp_path):
    print("test_tile_timing: rewriting the tran line")
    assert "tran 5p 4.93n 0 5p\nrusage trantime tranpoints\nmeas" in timing.with_step(DECK, 5, tmp_path / "run.sp")
    assert "tran 10p 4.93n 0 10p\nrusage" in timing.with_step(DECK, 10, tmp_path / "run.sp")
    assert timing.stop_ns(DECK, tmp_path / "run.sp") == 4.93


@pytest.mark.parametrize("deck", ["title\n.end\n", "tran 10p 1n 0 10p\ntran 10p 2n 0 10p\n", "tran 10p 1n\n"], ids=["none", "two", "no-largest-step"])
def test_deck_without_one_named_step_fails(tmp_path, deck):
    print("test_tile_timing: refusing a deck without one named step")
    with pytest.raises(timing.TimingError, match="one tran line"):
        timing.with_step(deck, 5, tmp_path / "run.sp")


# One-percent comparison

@pytest.mark.parametrize("value, held", [(101.0, True), (99.0, True), (101.001, False), (98.999, False)])
def test_one_percent_holds_at_it_and_fails_just_past_it(value, held):
    print(f"test_tile_timing: 100 against {value}")
    assert timing.holds(timing.change(100.0, value)) == held


def test_zero_that_moves_fails():
    print("test_tile_timing: a DOUT value of zero")
    assert timing.change(0.0, 0.0) == 0.0
    assert timing.change(0.0, 1.0) == math.inf
    assert not timing.holds(timing.change(0.0, 1.0))


@pytest.mark.parametrize("first, second", [(1.005, 1.002), (1.002, 1.005)])
def test_largest_change_is_picked_in_either_order(first, second):
    print(f"test_tile_timing: moves of {first} and {second}")
    reference = {"alpha": 100.0, "beta": 200.0}
    moved = {"alpha": 100.0 * first, "beta": 200.0 * second}
    name, change = timing.largest_change(reference, moved)
    assert name == ("alpha" if first > second else "beta")
    assert change == pytest.approx(max(first, second) - 1)


def test_figure_in_one_run_only_fails():
    print("test_tile_timing: a figure missing from one run")
    with pytest.raises(timing.TimingError, match="in one run only"):
        timing.largest_change({"alpha": 1.0, "beta": 2.0}, {"alpha": 1.0})


# Figures of a run

def test_every_figure_is_read():
    print("test_tile_timing: reading every figure")
    values = figures()
    assert timing.read_figures(printed(values), list(values), "run") == values


@pytest.mark.parametrize("fault", ["missing", "garbled", "infinite", "twice"])
def test_missing_or_garbled_figure_fails(fault):
    print(f"test_tile_timing: a {fault} figure")
    values = figures()
    name = "dout1_ps"
    text = printed({key: value for key, value in values.items() if key != name})
    text += {"missing": "", "garbled": f"{name} = fast\n", "infinite": f"{name} = inf\n", "twice": f"{name} = 1\n{name} = 2\n"}[fault]
    with pytest.raises(timing.TimingError, match=name):
        timing.read_figures(text, list(values), "run")


def test_failed_run_fails(tmp_path):
    print("test_tile_timing: ngspice on a deck that fails")
    prepared = tmp_path / "prepared"
    prepared.mkdir()
    (prepared / "run.sp").write_text("Broken\nx1 a b no_such_cell\n.control\ntran 10p 1n 0 10p\n.endc\n.end\n")
    with pytest.raises(timing.TimingError, match="ngspice failed"):
        timing.timed_run(prepared, tmp_path / "run", 10, timing.tile_read_deck.TILE)


def test_run_without_figures_fails(tmp_path):
    print("test_tile_timing: ngspice on a deck that prints no figure")
    prepared = tmp_path / "prepared"
    prepared.mkdir()
    (prepared / "run.sp").write_text("Quiet\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 10p 1n 0 10p\n.endc\n.end\n")
    with pytest.raises(timing.TimingError, match="was not printed"):
        timing.timed_run(prepared, tmp_path / "run", 10, timing.tile_read_deck.TILE)


def test_failed_signoff_sim_fails(tmp_path, monkeypatch):
    print("test_tile_timing: signoff sim that fails")
    monkeypatch.setattr(timing, "REPO", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess(arguments, 1, "", "no such cell"))
    with pytest.raises(timing.TimingError, match="signoff sim failed"):
        timing.prepare(tmp_path, timing.tile_read_deck.SLICE)


# Verdict of the script

@pytest.mark.parametrize("name", ["tile", "slice"])
@pytest.mark.parametrize("scale, status", [(1.01, 0), (1.0101, 1)])
def test_script_fails_when_a_figure_moves_past_one_percent(tmp_path, monkeypatch, capsys, name, scale, status):
    print(f"test_tile_timing: the script on the {name} with every figure scaled by {scale}")
    reference = figures(TRIALS[name])
    chosen = {figure: value * scale for figure, value in reference.items()}
    runs = {timing.tile_read_deck.STEP: chosen, timing.REFERENCE_STEP: reference}
    monkeypatch.setattr(timing, "prepare", lambda folder, trial: folder)
    monkeypatch.setattr(timing.array_timing, "counts", lambda run, top: {"nodes": 10, "devices": 4, "resistors": 5, "capacitors": 3})
    monkeypatch.setattr(timing, "timed_run", lambda prepared, folder, step, trial: {"step": step, "wall": 2.0, "transient": 1.0, "points": 100, "stop": 4.93, "figures": runs[step]})
    assert timing.main(["--trial", name, "--folder", str(tmp_path)]) == status
    output = capsys.readouterr()
    assert "step_ps,nodes,devices,resistors,capacitors" in output.out
    assert "\n10,10,4,5,3,1.00," in output.out
    assert ("moved" in output.err) == bool(status)
