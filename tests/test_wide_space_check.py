"""Wide-line metal spacing check on lines drawn here."""

import klayout.db as kdb
import pytest

from conftest import load_script
from capsa.tech import load_kit

wide_space_check = load_script("wide_space_check")
CheckError = wide_space_check.CheckError
KIT = load_kit("ihp-sg13g2")

# Length of every test line, in nm
LENGTH = 5000


def lines(lower: int, upper: int, space: int, run: int = LENGTH) -> kdb.Region:
    """Two horizontal lines of the given widths, space apart, the upper one run long, in nm."""
    region = kdb.Region()
    region.insert(kdb.Box(0, 0, LENGTH, lower))
    region.insert(kdb.Box(0, lower + space, run, lower + space + upper))
    return region


def write(folder, shapes: dict, cell: str = "sample", split: bool = False):
    """Write the shapes into cell, or each shape into a child cell of its own when split."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    # Draw each layer with its number from the kit
    for name, region in shapes.items():
        layer = KIT.layer(name)
        index = layout.layer(layer.number, layer.datatype)
        for number, polygon in enumerate(region.each()):
            body = top
            if split:
                body = layout.create_cell(f"{cell}_{name}_{number}")
                top.insert(kdb.CellInstArray(body.cell_index(), kdb.Trans()))
            body.shapes(index).insert(polygon)

    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def failure(path) -> str:
    """The reason the check gives, failing the test if it passes."""
    with pytest.raises(CheckError) as caught:
        wide_space_check.check(path)
    reason = str(caught.value)
    print(f"wide space test: failed as expected, {reason}")
    return reason


# Space

def test_metal1_space_at_the_rule_passes(tmp_path):
    print("wide space test: Metal1 lines of 0.36 and 0.78 um, 0.22 um apart")
    counts = wide_space_check.check(write(tmp_path, {"Metal1": lines(360, 780, 220)}))
    assert counts["M1.e"] == 0


def test_metal1_space_5nm_under_the_rule_fails(tmp_path):
    print("wide space test: Metal1 lines of 0.36 and 0.78 um, 0.215 um apart")
    reason = failure(write(tmp_path, {"Metal1": lines(360, 780, 215)}))
    assert reason == "sample/M1.e: 0.215 um at (2.500, 0.468)"


def test_metal1_space_between_cells_fails(tmp_path):
    print("wide space test: the same lines, each in a child cell of its own")
    reason = failure(write(tmp_path, {"Metal1": lines(360, 780, 210)}, split=True))
    assert "M1.e: 0.210 um" in reason


def test_metal2_space_5nm_under_the_rule_fails(tmp_path):
    print("wide space test: Metal2 lines of 0.40 um, 0.235 um apart")
    reason = failure(write(tmp_path, {"Metal2": lines(400, 400, 235)}))
    assert "M2.e: 0.235 um" in reason and "M1.e" not in reason


def test_metal5_space_at_the_rule_passes(tmp_path):
    print("wide space test: Metal5 lines of 0.40 um, 0.24 um apart")
    assert wide_space_check.check(write(tmp_path, {"Metal5": lines(400, 400, 240)}))["M5.e"] == 0


# Width

def test_narrow_lines_at_the_width_pass(tmp_path):
    print("wide space test: Metal1 lines of 0.30 um, 0.18 um apart")
    assert wide_space_check.check(write(tmp_path, {"Metal1": lines(300, 300, 180)}))["M1.e"] == 0


def test_one_line_10nm_past_the_width_fails(tmp_path):
    print("wide space test: Metal1 lines of 0.30 and 0.31 um, 0.18 um apart")
    assert "M1.e: 0.180 um" in failure(write(tmp_path, {"Metal1": lines(300, 310, 180)}))


@pytest.mark.parametrize("lower, upper", [(310, 300), (300, 310)], ids=["wide-below", "wide-above"])
def test_wide_line_on_either_side_fails(tmp_path, lower, upper):
    print(f"wide space test: Metal1 lines of {lower} and {upper} nm, 0.18 um apart")
    assert "M1.e" in failure(write(tmp_path, {"Metal1": lines(lower, upper, 180)}))


def test_metal2_line_at_its_width_passes(tmp_path):
    print("wide space test: Metal2 lines of 0.39 um, 0.21 um apart")
    assert wide_space_check.check(write(tmp_path, {"Metal2": lines(390, 390, 210)}))["M2.e"] == 0


# Run

def test_run_at_the_limit_passes(tmp_path):
    print("wide space test: Metal1 lines 0.18 um apart over a run of 1.0 um")
    assert wide_space_check.check(write(tmp_path, {"Metal1": lines(360, 780, 180, run=1000)}))["M1.e"] == 0


def test_run_10nm_past_the_limit_fails(tmp_path):
    print("wide space test: Metal1 lines 0.18 um apart over a run of 1.01 um")
    assert "M1.e" in failure(write(tmp_path, {"Metal1": lines(360, 780, 180, run=1010)}))


# Notch

def test_notch_in_one_polygon_fails(tmp_path):
    print("wide space test: a Metal1 U whose 0.4 um arms stand 0.2 um apart over 2 um")
    region = kdb.Region()
    region.insert(kdb.Box(0, 0, 1000, 400))
    region.insert(kdb.Box(0, 400, 400, 2400))
    region.insert(kdb.Box(600, 400, 1000, 2400))
    assert "M1.e: 0.200 um" in failure(write(tmp_path, {"Metal1": region}))


# Inputs that can't be judged

def test_missing_file_fails(tmp_path, capsys):
    print("wide space test: GDS path that does not exist")
    assert wide_space_check.main([str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "absent.gds is missing" in output
    assert output.strip().splitlines()[-1] == "wide_space_check: FAIL: 1 of 1 file(s)"


def test_garbled_file_fails(tmp_path):
    print("wide space test: a file of text where GDS was expected")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert "can't be read" in failure(path)


def test_undefined_child_fails(tmp_path):
    print("wide space test: a top cell that places a cell the file does not define")
    layout = kdb.Layout()
    top, child = layout.create_cell("sample"), layout.create_cell("missing_child")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    layout.cell(child.cell_index()).ghost_cell = True
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    assert "does not define, missing_child" in failure(path)


def test_file_without_the_cell_it_is_named_after_fails(tmp_path):
    print("wide space test: a file two.gds with the top cells first and second")
    layout = kdb.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert "no cell two" in failure(path)


def test_no_arguments_fail(capsys):
    print("wide space test: no file named")
    assert wide_space_check.main([]) == 1
    assert "usage" in capsys.readouterr().out


def test_one_bad_file_among_good_ones_fails(tmp_path, capsys):
    print("wide space test: a clean file and a missing one")
    good = write(tmp_path, {"Metal1": lines(360, 780, 220)})
    assert wide_space_check.main([str(good), str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "sample: M1.e: 0 space(s)" in output
