"""Deck rewrites and comparisons of the step study."""

import math

import pytest

from conftest import load_script

study = load_script("step_study")


def runs(*figures):
    return [study.Run(f"tt_{index}", None, dict(entry)) for index, entry in enumerate(figures)]


def verdict(line):
    return line.split(",")[-1]


# Deck rewrites
def test_every_tran_line_takes_the_steps_and_keeps_its_stop():
    deck = "title\n.control\ntran 2p 4.6n\n  tran 2p 6.5n 0 2p\n.endc\n"
    rewritten = study.with_step(deck, "5p", "10p", "deck")
    assert "tran 5p 4.6n 0 10p\n" in rewritten
    assert "  tran 5p 6.5n 0 10p\n" in rewritten
    assert "2p" not in rewritten


def test_deck_without_tran_fails():
    with pytest.raises(study.StudyError, match="no tran line"):
        study.with_step("title\n.op\n.end\n", "5p", "5p", "deck")


def test_tran_with_uic_fails():
    with pytest.raises(study.StudyError, match="can't be rewritten"):
        study.with_step("title\ntran 2p 4n 0 2p uic\n", "5p", "5p", "deck")


# Figures
def test_last_printed_value_is_the_figure():
    output = "delay_ns = 0.5\nother = 1\ndelay_ns = 0.25\n"
    assert study.figures_of(output, ["delay_ns"], "run") == {"delay_ns": 0.25}


@pytest.mark.parametrize("output, message", [
    ("other = 1\n", "was not printed"),
    ("delay_ns = fast\n", "is not a number"),
    ("delay_ns = nan\n", "is not finite"),
], ids=["missing", "garbled", "nan"])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(study.StudyError, match=message):
        study.figures_of(output, ["delay_ns"], "run")


def test_rows_name_the_figures_of_their_bench():
    assert study.rows_of("offset") == ["offset_mv"]
    assert set(study.rows_of("write")) == {"write0_ns", "write1_ns", "flips"}


def test_bench_that_no_row_reads_fails():
    with pytest.raises(study.StudyError, match="no row"):
        study.rows_of("nobench")


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(study.StudyError):
        study.rows_of("offset", config)


# Changes of one run
def test_change_at_the_limit_holds_and_just_past_it_moves():
    at_limit = study.report("b", "tt", {"reference": runs({"x": 100.0}), "c": runs({"x": 101.0})}, 0)
    past = study.report("b", "tt", {"reference": runs({"x": 100.0}), "c": runs({"x": 101.01})}, 0)
    assert verdict(at_limit[1]) == "holds"
    assert verdict(past[1]) == "moves"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_figure_that_moved_most_is_picked_in_either_order(order):
    reference = {"a": 1.0, "b": 2.0}
    candidate = {"a": 1.02, "b": 2.01}
    name, moved = study.largest_change({key: reference[key] for key in order}, {key: candidate[key] for key in order})
    assert name == "a"
    assert moved == pytest.approx(0.02)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_changes_break_by_name(order):
    name, _ = study.largest_change({key: 1.0 for key in order}, {key: 1.01 for key in order})
    assert name == "a"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_run_is_picked_in_either_order(order):
    reference = runs({"x": 1.0}, {"x": 1.0})
    moved = [{"x": 1.005}, {"x": 1.03}]
    candidate = runs(*(moved if order == 0 else moved[::-1]))
    line = study.report("b", "tt", {"reference": reference, "c": candidate}, 0)[1]
    assert line.split(",")[5] == "3.000"
    assert verdict(line) == "moves"


def test_zero_that_moves_is_an_infinite_change():
    assert study.change(0.0, 0.0) == 0.0
    assert study.change(0.0, 1.0) == math.inf
    line = study.report("b", "tt", {"reference": runs({"errors": 0.0}), "c": runs({"errors": 1.0})}, 0)[1]
    assert verdict(line) == "moves"


def test_figure_in_one_run_only_fails():
    with pytest.raises(study.StudyError, match="in one run only"):
        study.largest_change({"a": 1.0}, {"b": 1.0})


# Mismatch samples
def test_sigma_is_over_n_less_one():
    assert study.sigma([1.0, -1.0]) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[], [1.0]], ids=["none", "one"])
def test_sigma_of_fewer_than_two_samples_fails(values):
    with pytest.raises(study.StudyError, match="two samples"):
        study.sigma(values)


def test_sign_flips_are_found_and_unequal_counts_fail():
    assert study.sign_flips([1.0, -2.0, 3.0], [0.5, 2.0, 3.0]) == [1]
    with pytest.raises(study.StudyError, match="reference samples"):
        study.sign_flips([1.0], [1.0, 2.0])


def test_sigma_that_moves_past_the_limit_or_a_flip_moves():
    old = [{"offset_mv": value} for value in (-10.0, 10.0)]
    held = [{"offset_mv": value} for value in (-10.1, 10.1)]
    past = [{"offset_mv": value} for value in (-10.11, 10.11)]
    flipped = [{"offset_mv": value} for value in (10.0, -10.0)]
    lines = study.report("offset", "tt", {"reference": runs(*old), "held": runs(*held), "past": runs(*past), "flipped": runs(*flipped)}, 2)
    assert [verdict(line) for line in lines[1:]] == ["holds", "moves", "moves"]
    assert lines[3].split(",")[6] == "2"
