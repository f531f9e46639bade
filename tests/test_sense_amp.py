"""Sense amplifier: plan, views and its place under a column pair."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt, spice_nm
from capsa.cells.sense_amp import PORTS, SenseAmp
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def cell(frame):
    return SenseAmp(frame)


@pytest.fixture(scope="module")
def drawing(cell):
    return cell.draw()


def ports_of(drawing) -> dict:
    return {port.name: port for port in drawing.ports}


def test_cell_spans_two_columns_from_the_origin(frame, cell, drawing):
    box = drawing.bbox()
    print(f"sense_amp: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 2 * frame.width, cell.height)


def test_plan_rises_from_the_rail_to_the_top_edge(cell):
    plan = cell.plan()
    order = [
        "rail", "logic_pmos", "logic_level1", "logic_level0", "logic_nmos", "inputs", "ring_bottom", "se_line", "inner_bottom",
        "nmos_b", "b_SE", "b_Q", "b_P", "b_SEB", "pmos_b_edge", "tie", "t2_bar", "pmos_a_edge", "a_0", "a_1", "nmos_a_edge",
        "vss_strap", "release_edge", "c_X", "c_Y", "tail", "reference", "input", "inner_top", "height",
    ]
    heights = [plan[name] for name in order]
    print("sense_amp plan: " + ", ".join(f"{name} {plan[name]}" for name in order))
    assert heights == sorted(heights) and len(set(heights)) == len(heights)


def test_bit_lines_leave_the_top_edge_at_the_even_column(frame, cell, drawing):
    ports = ports_of(drawing)
    for name, x in (("BL", frame.bitline), ("BLB", frame.bitline_bar)):
        assert ports[name].layer == "Metal2"
        assert ports[name].box.center().x == x and ports[name].box.top == cell.height


def test_shared_lines_cross_both_columns(frame, drawing):
    ports = ports_of(drawing)
    for name in ("D", "DB", "SE"):
        assert ports[name].layer == "Metal3" and (ports[name].box.left, ports[name].box.right) == (0, 2 * frame.width), name
    assert ports["VDD"].layer == "Metal1" and ports["VDD"].box.bottom == 0 and ports["VDD"].box.width() == 2 * frame.width
    assert ports["DOUT"].box.bottom == 0


def test_every_device_of_the_amplifier_lies_inside_the_ring(cell, drawing):
    hole = kdb.Region(cell.ring_inner)
    plan = cell.plan()
    above = kdb.Region(kdb.Box(0, plan["ring_bottom"], cell.width, cell.height))
    gates = drawing.region("GatPoly") & drawing.region("Activ") & above
    print(f"sense_amp: {gates.count()} gate areas above the ring's bottom side")
    assert not gates.is_empty()
    assert (gates - hole).is_empty()


def test_ring_encloses_the_latch_well(cell, drawing):
    hole = kdb.Region(cell.ring_inner.enlarged(-KIT.value("NW.f"), -KIT.value("NW.f")))
    plan = cell.plan()
    wells = drawing.region("NWell") & kdb.Region(kdb.Box(0, plan["ring_bottom"], cell.width, cell.height))
    assert not wells.is_empty() and (wells - hole).is_empty()


@pytest.mark.parametrize("layer, rule", [("GatPoly", "Gat.b"), ("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b"), ("Activ", "Act.b")])
def test_spacing_inside_the_cell(drawing, layer, rule):
    assert drawing.region(layer).space_check(KIT.value(rule)).is_empty()


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b"), ("pSD", "pSD.b")])
def test_neighbours_either_side_meet_without_spacing_errors(frame, drawing, layer, rule):
    region = drawing.region(layer)
    pair = region + region.transformed(kdb.Trans(kdb.Vector(4 * frame.width, 0)) * kdb.Trans.M90)
    assert pair.merged().space_check(KIT.value(rule)).is_empty()


def test_weight_is_the_width_ratio_of_the_pairs(frame):
    assert SenseAmp(frame).weight == pytest.approx(0.15)
    assert SenseAmp(frame, reference_width=0.25).weight == pytest.approx(0.25)


def test_pair_fingers_off_the_pattern_fail(frame):
    with pytest.raises(RuleError, match="pair_fingers = 6"):
        SenseAmp(frame, pair_fingers=6)


def test_latch_rows_just_too_long_for_the_ring_fail(frame):
    with pytest.raises(RuleError, match="do not fit inside the ring"):
        SenseAmp(frame, latch_length=0.21)


def test_latch_rows_that_just_fit_pass(frame):
    SenseAmp(frame, latch_length=0.2)


def test_spice_view(frame):
    text = SenseAmp(frame).spice()
    top = text[text.index("* SPICE view of sense_amp"):]
    ports, devices = read_subckt(top)
    assert ports == PORTS
    print(f"sense_amp: {len(devices)} devices and instances")
    assert devices["XINPUT"]["nodes"] == ["X", "BL", "Y", "BLB", "T", "VSS"]
    assert devices["XREFERENCE"]["nodes"] == ["X", "D", "Y", "DB", "T", "VSS"]
    assert devices["XLATCHNP"]["nodes"] == ["P", "Q", "VSS", "VSS"]
    assert devices["XLATCHNQ"]["nodes"] == ["Q", "P", "VSS", "VSS"]
    resets = [name for name in devices if name.startswith("XRESET")]
    assert sorted(devices[name]["nodes"][1] for name in resets) == ["SE"] * 2
    assert spice_nm(devices["XTAIL"]["parameters"]["w"]) == 500
    assert not has_m_parameter(text)


def test_dout_latch_is_two_inverters_and_a_nor_latch(frame):
    text = SenseAmp(frame).spice()
    _, devices = read_subckt(text[text.index("* SPICE view of sense_amp"):])
    latch = {tuple(device["nodes"][:3]) for name, device in devices.items() if name.startswith("XDOUT")}
    print(f"sense_amp: {len(latch)} DOUT latch fingers")
    assert latch == {
        # Inverters S = NOT A and R = NOT B
        ("S", "A", "VDD"), ("S", "A", "VSS"), ("R", "B", "VDD"), ("R", "B", "VSS"),

        # QB = NOR(S, DOUT)
        ("PBMID", "S", "VDD"), ("QB", "DOUT", "PBMID"), ("QB", "S", "VSS"), ("QB", "DOUT", "VSS"),

        # DOUT = NOR(QB, R)
        ("PMID", "R", "VDD"), ("DOUT", "QB", "PMID"), ("DOUT", "QB", "VSS"), ("DOUT", "R", "VSS"),
    }


def test_second_stage_integrates_then_latches(frame):
    text = SenseAmp(frame).spice()
    _, devices = read_subckt(text[text.index("* SPICE view of sense_amp"):])
    stage = {name: tuple(devices[name]["nodes"][:3]) for name in devices if name[:4] in ("XREL", "XLAT", "XSWI", "XENA", "XOUT")}
    print(f"sense_amp: {len(stage)} second-stage devices")
    assert stage == {
        # X and Y hold P and Q low until the pairs pull them down
        "XRELEASEP": ("P", "X", "VSS"), "XRELEASEQ": ("Q", "Y", "VSS"),

        # The latch takes its current through the switch, on one inverter after SE
        "XLATCHPP": ("P", "Q", "T2"), "XLATCHPQ": ("Q", "P", "T2"),
        "XLATCHNP": ("P", "Q", "VSS"), "XLATCHNQ": ("Q", "P", "VSS"),
        "XSWITCH": ("T2", "SEB", "VDD"), "XENABLEP": ("SEB", "SE", "VDD"), "XENABLEN": ("SEB", "SE", "VSS"),

        # A and B stand high in reset, as the DOUT latch needs
        "XOUTPA": ("A", "P", "VDD"), "XOUTNA": ("A", "P", "VSS"), "XOUTPB": ("B", "Q", "VDD"), "XOUTNB": ("B", "Q", "VSS"),
    }
    assert spice_nm(devices["XLATCHPP"]["parameters"]["w"]) == 3000
    assert spice_nm(devices["XSWITCH"]["parameters"]["w"]) == 6000
    assert spice_nm(devices["XRELEASEP"]["parameters"]["l"]) == 400
