"""Layout pictures of the samples."""

import klayout.db as kdb
import pytest
from PIL import Image

from conftest import REPO, load_script
from capsa.tech import load_kit

layout_pictures = load_script("layout_pictures")
KIT = load_kit("ihp-sg13g2")
SAMPLES = ("sample_mos_array", "sample_tap_strap", "sample_guard_ring", "sample_matched_pair", "sample_decap_array")


def write_cell(folder, name: str, shapes: dict) -> None:
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer_name, boxes in shapes.items():
        layer = KIT.layer(layer_name)
        for box in boxes:
            cell.shapes(layout.layer(layer.number, layer.datatype)).insert(box)
    layout.write(str(folder / f"{name}.gds"))


def test_picture_names_its_generator(tmp_path):
    print("layout pictures: drawing a cell of two boxes")
    write_cell(tmp_path, "two", {"Activ": [kdb.Box(0, 0, 2000, 500)], "GatPoly": [kdb.Box(900, -200, 1100, 700)]})
    assert layout_pictures.main(["two", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 0
    picture = Image.open(tmp_path / "two.png")
    assert picture.info["Software"] == "scripts/layout_pictures.py"
    assert picture.width > picture.height


def test_cell_without_drawn_layers_fails(tmp_path):
    write_cell(tmp_path, "pin_only", {"Metal1.pin": [kdb.Box(0, 0, 100, 100)]})
    assert layout_pictures.main(["pin_only", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "pin_only.png").exists()


@pytest.mark.parametrize("content", [None, b"garbled"])
def test_missing_or_garbled_layout_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "broken.gds").write_bytes(content)
    assert layout_pictures.main(["broken", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", SAMPLES)
def test_committed_picture_names_its_generator(name):
    picture = Image.open(REPO / "doc" / f"{name}.png")
    assert picture.info["Software"] == "scripts/layout_pictures.py"
    assert name in picture.info["Description"]
