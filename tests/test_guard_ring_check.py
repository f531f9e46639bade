"""Guard ring continuity check on rings drawn here."""

import random

import klayout.db as kdb
import pytest

from conftest import load_script
from capsa.tech import load_kit

guard_ring_check = load_script("guard_ring_check")
CheckError = guard_ring_check.CheckError
KIT = load_kit("ihp-sg13g2")

# Ring of 10 um by 10 um, Activ 0.5 um wide with Metal1 0.3 um wide on it, in nm
ACTIV_HOLE = kdb.Box(500, 500, 9500, 9500)
METAL1_HOLE = kdb.Box(400, 400, 9600, 9600)


def ring(left: int, bottom: int, right: int, top: int, width: int) -> kdb.Region:
    """Four separate boxes round the area inside, corners in nm."""
    region = kdb.Region()
    region.insert(kdb.Box(left, bottom, right, bottom + width))
    region.insert(kdb.Box(left, top - width, right, top))
    region.insert(kdb.Box(left, bottom + width, left + width, top - width))
    region.insert(kdb.Box(right - width, bottom + width, right, top - width))
    return region


def activ_ring() -> kdb.Region:
    return ring(0, 0, 10000, 10000, 500)


def metal1_ring() -> kdb.Region:
    return ring(100, 100, 9900, 9900, 300)


def write(folder, shapes: dict, cell: str = "guard_ring", child: kdb.Trans | None = None):
    """Write the shapes into cell, or into a child that cell places with the given transform."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    body = top

    # Place the shapes in a child cell when asked
    if child is not None:
        body = layout.create_cell(f"{cell}_body")
        top.insert(kdb.CellInstArray(body.cell_index(), child))

    # Draw each layer with its number from the kit
    for name, region in shapes.items():
        layer = KIT.layer(name)
        body.shapes(layout.layer(layer.number, layer.datatype)).insert(region)

    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def failure(path, cell: str = "guard_ring", inner=None) -> str:
    """The reason the check gives, failing the test if it passes."""
    with pytest.raises(CheckError) as caught:
        guard_ring_check.check(path, cell, inner)
    reason = str(caught.value)
    print(f"guard ring test: failed as expected, {reason}")
    return reason


def last_line(capsys) -> str:
    return capsys.readouterr().out.strip().splitlines()[-1]


# Intact rings

def test_intact_ring_passes(tmp_path, capsys):
    print("guard ring test: intact ring of four boxes per layer")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    assert guard_ring_check.main([str(path), "guard_ring"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.strip().splitlines()[-1] == "guard_ring_check: PASS"
    assert "Activ: 1 polygon(s), 1 hole(s), hole (0.500, 0.500) to (9.500, 9.500) um" in output
    assert "Metal1: 1 polygon(s), 1 hole(s), hole (0.400, 0.400) to (9.600, 9.600) um" in output


def test_ring_in_child_instance_passes(tmp_path):
    print("guard ring test: ring drawn in a child placed at (2, 3) um")
    shift = kdb.Trans(2000, 3000)
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()}, child=shift)
    found = guard_ring_check.check(path, "guard_ring")

    # Expect the holes in the parent's frame
    assert found["Activ"].holes[0].bbox() == ACTIV_HOLE.transformed(shift)
    assert found["Metal1"].holes[0].bbox() == METAL1_HOLE.transformed(shift)


# Broken rings

def test_pattern_finds_the_one_ring_below_a_top_cell(tmp_path, capsys):
    print("guard ring test: ring found by pattern in a child of a top cell")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()}, cell="sample", child=kdb.Trans(0, 0))
    assert guard_ring_check.main([str(path), "sample_b*"]) == 0
    assert "sample_body" in capsys.readouterr().out


def test_pattern_matching_two_cells_or_none_fails(tmp_path):
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()}, cell="sample", child=kdb.Trans(0, 0))
    assert "matches 2 cells" in failure(path, "sample*")
    assert "no cell" in failure(path, "guard_ring_*")


def test_gap_in_activ_fails_and_names_activ(tmp_path):
    print("guard ring test: 0.2 um gap cut in the right Activ side")
    cut = activ_ring() - kdb.Region(kdb.Box(9500, 5000, 10000, 5200))
    reason = failure(write(tmp_path, {"Activ": cut, "Metal1": metal1_ring()}))
    assert "Activ" in reason and "Metal1" not in reason


def test_gap_in_metal1_only_fails_and_names_metal1(tmp_path):
    print("guard ring test: 0.2 um gap cut in the top Metal1 side only")
    cut = metal1_ring() - kdb.Region(kdb.Box(5000, 9500, 5200, 10000))
    reason = failure(write(tmp_path, {"Activ": activ_ring(), "Metal1": cut}))
    assert "Metal1" in reason and "Activ" not in reason


def test_corner_only_contact_fails(tmp_path):
    print("guard ring test: Activ sides meeting only at one corner point")
    notched = activ_ring() - kdb.Region(kdb.Box(9500, 9500, 10000, 10000))
    reason = failure(write(tmp_path, {"Activ": notched, "Metal1": metal1_ring()}))
    assert "Activ" in reason


def test_two_activ_loops_fail(tmp_path):
    print("guard ring test: a second, separate Activ loop beside the first")
    twice = activ_ring() + ring(20000, 0, 30000, 10000, 500)
    reason = failure(write(tmp_path, {"Activ": twice, "Metal1": metal1_ring()}))
    assert "Activ" in reason and "2 separate polygons" in reason


def test_hole_split_by_bar_fails(tmp_path):
    print("guard ring test: Activ bar across the middle, one polygon with two holes")
    barred = activ_ring() + kdb.Region(kdb.Box(500, 4900, 9500, 5100))
    reason = failure(write(tmp_path, {"Activ": barred, "Metal1": metal1_ring()}))
    assert "Activ" in reason and "2 holes" in reason


def test_loops_round_different_areas_fail(tmp_path):
    print("guard ring test: Metal1 loop 10 um to the right of the Activ loop")
    reason = failure(write(tmp_path, {"Activ": activ_ring(), "Metal1": ring(20000, 0, 30000, 10000, 300)}))
    assert "different areas" in reason


# Inner box

@pytest.mark.parametrize(
    "inner",
    [pytest.param((2.0, 2.0, 8.0, 8.0), id="inside"), pytest.param((0.5, 0.5, 9.5, 9.5), id="on-activ-hole-edge")],
)
def test_inner_box_in_both_holes_passes(tmp_path, inner):
    print(f"guard ring test: inner box {inner} um")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    guard_ring_check.check(path, "guard_ring", inner)


@pytest.mark.parametrize(
    "inner",
    [
        pytest.param((0.495, 2.0, 8.0, 8.0), id="left"),
        pytest.param((2.0, 0.495, 8.0, 8.0), id="bottom"),
        pytest.param((2.0, 2.0, 9.505, 8.0), id="right"),
        pytest.param((2.0, 2.0, 8.0, 9.505), id="top"),
    ],
)
def test_inner_box_5nm_past_activ_hole_fails(tmp_path, inner):
    print(f"guard ring test: inner box {inner} um, 5 nm past one edge of the Activ hole")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    reason = failure(path, inner=inner)
    assert "Activ" in reason and "Metal1" not in reason


# Inputs that can't be judged

def test_missing_layer_fails(tmp_path):
    print("guard ring test: Activ ring without any Metal1")
    reason = failure(write(tmp_path, {"Activ": activ_ring()}))
    assert "Metal1 has no shapes" in reason


def test_missing_cell_fails(tmp_path, capsys):
    print("guard ring test: cell name not in the file")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    assert guard_ring_check.main([str(path), "sense_amp_ring"]) == 1
    line = last_line(capsys)
    print(line)
    assert line.startswith("guard_ring_check: FAIL: no cell sense_amp_ring")


def test_missing_file_fails(tmp_path, capsys):
    print("guard ring test: GDS path that does not exist")
    assert guard_ring_check.main([str(tmp_path / "absent.gds"), "guard_ring"]) == 1
    line = last_line(capsys)
    print(line)
    assert line.startswith("guard_ring_check: FAIL:") and "missing" in line


@pytest.mark.parametrize("kind", ["random-bytes", "gds-header-then-random", "truncated", "empty"])
def test_garbled_file_fails(tmp_path, capsys, kind):
    print(f"guard ring test: garbled GDS file, {kind}")
    intact = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()}).read_bytes()
    noise = random.Random(13).randbytes(4096)
    content = {
        "random-bytes": noise,
        "gds-header-then-random": intact[:4] + noise,
        "truncated": intact[: len(intact) // 2],
        "empty": b"",
    }[kind]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert guard_ring_check.main([str(path), "guard_ring"]) == 1
    line = last_line(capsys)
    print(line)
    assert line.startswith("guard_ring_check: FAIL:")


def test_child_without_definition_fails(tmp_path):
    print("guard ring test: ring cell written alone, its child left as a bare reference")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guard_ring")
    body = layout.create_cell("guard_ring_body")
    top.insert(kdb.CellInstArray(body.cell_index(), kdb.Trans()))
    for name, region in {"Activ": activ_ring(), "Metal1": metal1_ring()}.items():
        layer = KIT.layer(name)
        body.shapes(layout.layer(layer.number, layer.datatype)).insert(region)

    # Write the parent alone, as a per-cell view file is written
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_this_cell(top.cell_index())
    options.keep_instances = True
    path = tmp_path / "guard_ring.gds"
    layout.write(str(path), options)

    reason = failure(path)
    assert "guard_ring_body" in reason


@pytest.mark.parametrize(
    "words",
    [
        pytest.param(["5", "1", "2", "8"], id="left-above-right"),
        pytest.param(["2", "1", "2", "8"], id="left-equals-right"),
        pytest.param(["1", "8", "5", "2"], id="bottom-above-top"),
        pytest.param(["1", "2", "3"], id="three-numbers"),
        pytest.param(["1", "2", "3", "4", "5"], id="five-numbers"),
        pytest.param(["1", "2", "x", "8"], id="not-a-number"),
        pytest.param(["nan", "1", "8", "8"], id="nan"),
        pytest.param(["1", "1", "inf", "8"], id="infinite"),
    ],
)
def test_bad_inner_fails(tmp_path, capsys, words):
    print(f"guard ring test: --inner {' '.join(words)}")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    assert guard_ring_check.main([str(path), "guard_ring", "--inner", *words]) == 1
    line = last_line(capsys)
    print(line)
    assert line.startswith("guard_ring_check: FAIL:") and "--inner" in line


def test_inner_box_below_grid_fails(tmp_path):
    print("guard ring test: inner box 0.2 nm wide, below the 1 nm grid")
    path = write(tmp_path, {"Activ": activ_ring(), "Metal1": metal1_ring()})
    reason = failure(path, inner=(5.0, 2.0, 5.0002, 8.0))
    assert "--inner" in reason


def test_no_arguments_fails(capsys):
    print("guard ring test: no arguments")
    assert guard_ring_check.main([]) == 1
    line = last_line(capsys)
    print(line)
    assert line.startswith("guard_ring_check: FAIL:")
