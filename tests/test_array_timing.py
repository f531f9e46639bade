"""Counts and deck cuts of the array timing."""

import pytest

from conftest import CASES, load_script

timing = load_script("array_timing")

FOLDER = CASES / "timing"


def test_hierarchy_is_flattened_with_inner_nets_per_instance():
    counted = timing.counts(FOLDER / "hierarchy")
    assert counted["devices"] == 4
    assert counted["nodes"] == 7
    assert counted["resistors"] == counted["capacitors"] == 0


@pytest.mark.parametrize("case", ["rc", "rc_swapped"])
def test_vss_resistors_counted_at_the_large_limit_in_either_order(case):
    counted = timing.counts(FOLDER / case)
    assert counted["resistors"] == 6 and counted["capacitors"] == 2
    assert counted["vss_resistors"] == 4
    assert counted["vss_large"] == 3
    assert counted["vss_largest"] == 3.5e7
    assert counted["nodes"] == 9


def test_resistor_across_two_nets_is_not_on_vss():
    counted = timing.counts(FOLDER / "rc")
    assert counted["vss_largest"] < 1e12


def test_resistor_value_that_is_no_number_fails():
    with pytest.raises(timing.TimingError, match="is not a number"):
        timing.counts(FOLDER / "garbled")


def test_netlist_without_the_array_fails():
    with pytest.raises(timing.TimingError, match="no subcircuit array16"):
        timing.counts(FOLDER / "nosubckt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing.counts(tmp_path)


def test_deck_counts_its_transient(tmp_path):
    deck = "title\n.control\ntran 5p 1.5n\nmeas tran x find v(a) at=1n\n.endc\n"
    assert "tran 5p 1.5n\nrusage trantime tranpoints\nmeas" in timing.timed_deck(deck, tmp_path / "run.sp")


@pytest.mark.parametrize("deck", ["title\n.end\n", "tran 5p 1n\ntran 5p 2n\n"], ids=["none", "two"])
def test_deck_without_one_tran_fails(tmp_path, deck):
    with pytest.raises(timing.TimingError, match="one tran line"):
        timing.timed_deck(deck, tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(timing.TimingError, match="one tran line"):
        timing.full_stop(tmp_path)


def test_transient_time_and_points_are_read(tmp_path):
    output = "Transient analysis time = 9.14819\nTransient timepoints = 341\n"
    assert timing.read_rusage(output, tmp_path) == (9.14819, 341)


@pytest.mark.parametrize("output", ["", "Transient analysis time = 9.1\n", "Transient analysis time = fast\nTransient timepoints = 3\n", "Transient analysis time = 1\nTransient analysis time = 2\nTransient timepoints = 3\n"], ids=["none", "no-points", "garbled", "twice"])
def test_missing_or_garbled_transient_time_fails(tmp_path, output):
    with pytest.raises(timing.TimingError):
        timing.read_rusage(output, tmp_path)


def test_resistor_with_a_suffix_is_read(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt array16 VSS\nRw0 VSS VSS__a 12k\nRw1 VSS__a VSS__b 9.9k\n.ends array16\n")
    counted = timing.counts(tmp_path)
    assert (counted["vss_resistors"], counted["vss_large"], counted["vss_largest"]) == (2, 1, 12e3)
