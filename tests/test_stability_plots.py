"""Butterfly and N-curve plots."""

from conftest import REPO, load_script, schematic_netlists

plots = load_script("stability_plots")

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_plots_of_the_schematic_cell(tmp_path, monkeypatch):
    # Copy the committed schematic view into a netlist folder
    monkeypatch.chdir(REPO)
    netlists = schematic_netlists(tmp_path)

    # Draw every plot and check that each one is a PNG file
    print("stability plots: schematic bitcell_asym at tt")
    doc = tmp_path / "doc" / "butterfly.png"
    assert plots.main([str(netlists), "--folder", str(tmp_path / "plots"), "--doc", str(doc)]) == 0
    for path in (tmp_path / "plots" / "butterfly.png", tmp_path / "plots" / "ncurve.png", doc):
        assert path.is_file(), f"{path} was not written"
        assert path.read_bytes()[:8] == PNG_SIGNATURE, f"{path} is not a PNG file"


def test_missing_netlist_fails_without_plots(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    folder = tmp_path / "plots"
    doc = tmp_path / "butterfly.png"
    assert plots.main([str(tmp_path), "--folder", str(folder), "--doc", str(doc)]) == 1
    assert not list(tmp_path.rglob("*.png"))
