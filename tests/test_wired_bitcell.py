"""Dummy cores wired to hold a zero or a one."""

import klayout.db as kdb
import pytest

from conftest import read_subckt
from capsa.cells.bitcell import Bitcell, BitcellCore
from capsa.cells.table import load_table
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")


def core(wired: str) -> BitcellCore:
    return BitcellCore(load_table()["bitcell_asym"], wired=wired)


@pytest.mark.parametrize("wired, tied, read", [("zero", "QB", ("PGL", "PDL")), ("one", "Q", ("PGR", "PDR"))])
def test_tied_node_joins_vdd_and_the_read_keeps_its_pull_down(wired, tied, read):
    _, devices = read_subckt(Bitcell(load_table()["bitcell_asym"], wired=wired).spice())
    nodes = [node for device in devices.values() for node in device["nodes"]]
    print(f"wired {wired}: {tied} tied to VDD, read through {' and '.join(read)}")
    assert tied not in nodes
    access, pull_down = (devices[f"X{name}"]["nodes"] for name in read)
    stored = "Q" if tied == "QB" else "QB"
    assert access[2] == stored and pull_down[0] == stored and pull_down[1] == "VDD" and pull_down[2] == "VSS"


def test_unwired_core_keeps_both_nodes():
    _, devices = read_subckt(Bitcell(load_table()["bitcell_asym"]).spice())
    nodes = {node for device in devices.values() for node in device["nodes"]}
    assert {"Q", "QB"} <= nodes


@pytest.mark.parametrize("wired, name", [("", "bitcell_asym"), ("zero", "bitcell_asym_zero"), ("one", "bitcell_asym_one")])
def test_names(wired, name):
    assert Bitcell(load_table()["bitcell_asym"], wired=wired).name == name
    assert core(wired).name == "bitcell_asym_core" + (f"_{wired}" if wired else "")


def test_unknown_wiring_fails():
    with pytest.raises(RuleError, match="wired = 'two'"):
        core("two")


@pytest.mark.parametrize("wired", ["zero", "one"])
def test_wiring_adds_one_via_over_the_pmos_strip(wired):
    plain, tied = core("").draw().region("Via1"), core(wired).draw().region("Via1")
    extra = tied - plain
    plan = core(wired).plan()
    print(f"wired {wired}: {extra.count()} extra Via1 at {extra.bbox().center()}")
    assert extra.count() == 1 and extra.bbox().center().x == plan.centre


@pytest.mark.parametrize("wired", ["zero", "one"])
def test_wired_metal1_keeps_its_spacing(wired):
    assert core(wired).draw().region("Metal1").merged().space_check(KIT.value("M1.b")).is_empty()


def test_wired_cores_keep_the_pitch():
    boxes = {wired: core(wired).draw().bbox() for wired in ("", "zero", "one")}
    assert len(set(boxes.values())) == 1, boxes
    assert isinstance(boxes[""], kdb.Box)
