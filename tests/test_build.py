"""Build of bitcell_sym and the GDS merge."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import REPO
from capsa.build import build
from capsa.cells.bitcell import Bitcell
from capsa.cells.table import load_table

CELL = "bitcell_sym"
MERGE = REPO / "scripts" / "merge_gds.py"


def merge(output: Path, listing: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(MERGE), str(output), str(listing)], capture_output=True, text=True, timeout=60)


def read(path: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build the cell, merge its parts and return the build folder."""
    out = tmp_path_factory.mktemp("build")
    build(CELL, out)
    result = merge(out / f"{CELL}.gds", out / "gds" / f"{CELL}.parts")
    assert result.returncode == 0, result.stderr
    return out


def parts(out: Path) -> list[Path]:
    return [Path(line) for line in (out / "gds" / f"{CELL}.parts").read_text().splitlines() if line.strip()]


def test_merged_file_has_one_top_cell(built):
    layout = read(built / f"{CELL}.gds")
    assert [cell.name for cell in layout.top_cells()] == [CELL]


def test_merged_file_has_no_ghost_cells(built):
    layout = read(built / f"{CELL}.gds")
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    assert not ghosts


def test_merged_file_matches_drawing(built):
    layout = read(built / f"{CELL}.gds")
    top = layout.cell(CELL)
    drawing = Bitcell(load_table()[CELL]).draw()

    # Compare every layer flat
    for info in layout.layer_infos():
        layer = drawing.layout.layer(info.layer, info.datatype)
        merged = kdb.Region(top.begin_shapes_rec(layout.layer(info))).merged()
        drawn = kdb.Region(drawing.cell.begin_shapes_rec(layer)).merged()
        assert (merged ^ drawn).is_empty(), f"layer {info} differs"


def test_each_part_file_defines_one_cell(built):
    files = parts(built)
    assert len(files) == len(set(files))
    for path in files:
        defined = [cell.name for cell in read(path).each_cell() if not cell.is_ghost_cell()]
        assert defined == [path.stem], f"{path.name} defines {defined}"


def test_merge_fails_with_any_part_left_out(built, tmp_path):
    files = parts(built)
    passed = []

    # Drop each part in turn
    for left_out in files:
        listing = tmp_path / f"without_{left_out.stem}.parts"
        listing.write_text("".join(f"{path}\n" for path in files if path != left_out))
        if merge(tmp_path / "merged.gds", listing).returncode == 0:
            passed.append(left_out.name)
    assert not passed, f"merge passed without {passed}"


def test_merge_fails_with_a_part_listed_twice(built, tmp_path):
    files = parts(built)
    listing = tmp_path / "twice.parts"
    listing.write_text("".join(f"{path}\n" for path in [files[0], *files]))
    assert merge(tmp_path / "merged.gds", listing).returncode != 0


def test_merge_fails_on_empty_list(tmp_path):
    listing = tmp_path / "empty.parts"
    listing.write_text("")
    result = merge(tmp_path / "merged.gds", listing)
    assert result.returncode != 0
    assert not (tmp_path / "merged.gds").exists()


def shapes(drawing) -> dict:
    """Every layer's merged shapes and texts of one drawn cell, by layer."""
    result = {}
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        region = kdb.Region(drawing.cell.begin_shapes_rec(index)).merged()
        texts = sorted(str(text) for text in kdb.Texts(drawing.cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (region, texts)
    return result


def test_parts_of_the_same_name_are_drawn_alike():
    # Every block writes its parts into one folder, so two unlike parts of one name would overwrite each other
    from capsa.build import CELLS, TRIALS, make_cell

    # Find the names that more than one block draws
    owners = {}
    for block in CELLS + TRIALS:
        cell = make_cell(block)
        for part in [*cell.parts(), cell]:
            owners.setdefault(part.name, []).append((block, part))
    shared = {name: parts for name, parts in owners.items() if len(parts) > 1}

    # Compare each shared part with its first drawing
    for name, parts in shared.items():
        first_block, first = parts[0][0], shapes(parts[0][1].draw())
        for block, part in parts[1:]:
            drawn = shapes(part.draw())
            assert first.keys() == drawn.keys(), f"{name} of {block} differs from that of {first_block}"
            for layer, (region, texts) in drawn.items():
                assert (region ^ first[layer][0]).is_empty() and texts == first[layer][1], f"{name} of {block}: layer {layer}"
    print(f"build: {len(owners)} part names over {len(CELLS + TRIALS)} blocks, {len(shared)} drawn by more than one")
