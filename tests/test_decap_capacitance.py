"""Decap capacitance against the oxide, and the table script."""

import pytest

from conftest import REPO, load_script
from capsa import spice
from capsa.study import bench

decap = load_script("decap_capacitance")

NMOS_SAMPLE = decap.SAMPLES[0]


def corner() -> bench.Corner:
    return bench.read_corner(decap.CORNER, REPO / bench.LIMITS)


def figures(ratio: float, sample=NMOS_SAMPLE, cox: float = 15.0) -> "decap.Figures":
    """Figures of a sample whose capacitance per gate area is ratio times cox."""
    return decap.Figures(sample, ratio * cox * sample.gate_area_um2, 100.0, 64.0)


def printout(capacitance: str, leakage: str) -> str:
    return f"No. of Data Rows : 1\nleak_pa = {leakage}\ncap_ff = {capacitance}\n"


# Hand calculation

@pytest.mark.parametrize("sample", decap.SAMPLES, ids=lambda sample: sample.name)
def test_capacitance_per_gate_area_against_oxide(sample, tmp_path):
    figures = decap.measure(sample, tmp_path, corner())
    cox, thickness = decap.oxide_capacitance(sample.device, corner().process)
    ratio = figures.per_gate_area / cox
    print(
        f"decap test: {sample.name}: {figures.per_gate_area:.3f} fF/um2 against Cox {cox:.3f} fF/um2 "
        f"(toxo {thickness * 1e9:.4g} nm), ratio {ratio:.3f}"
    )
    assert decap.BAND[0] <= ratio <= decap.BAND[1]
    assert decap.judge(figures, cox) == pytest.approx(ratio)

    # Check that half or twice the run's figure would fail
    for scale in (0.5, 2.0):
        scaled = decap.Figures(sample, figures.capacitance_ff * scale, figures.leakage_pa, figures.cell_area_um2)
        with pytest.raises(decap.DecapError, match="outside"):
            decap.judge(scaled, cox)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_toxo_is_read_from_the_kit(device):
    kit = spice.kit_root()
    thickness = decap.oxide_thickness(device, kit / decap.PARAMETERS)
    factor = decap.corner_factor(device, kit / spice.MOS_LIBRARY, "tt")
    print(f"decap test: {device}: toxo {thickness:g} m, tt factor {factor:g}")
    assert 1e-9 < thickness < 5e-9
    assert factor == 1.0


def test_band_fails_a_factor_of_two_either_way():
    # Twice or half of any ratio inside the band falls outside it
    low, high = decap.BAND
    assert high < 2 * low
    for ratio in (low, (low + high) / 2, high):
        for scale in (0.5, 2.0):
            with pytest.raises(decap.DecapError, match="outside"):
                decap.judge(figures(ratio * scale), 15.0)


@pytest.mark.parametrize("ratio", [decap.BAND[0] - 0.001, decap.BAND[1] + 0.001], ids=["just-below", "just-above"])
def test_ratio_just_outside_the_band_fails(ratio):
    with pytest.raises(decap.DecapError, match="outside"):
        decap.judge(figures(ratio), 15.0)


@pytest.mark.parametrize("ratio", decap.BAND, ids=["low-edge", "high-edge"])
def test_ratio_on_the_band_edge_passes(ratio):
    assert decap.judge(figures(ratio), 15.0) == pytest.approx(ratio)


def test_missing_toxo_fails(tmp_path):
    original = (spice.kit_root() / decap.PARAMETERS).read_text()
    lines = [line for line in original.splitlines() if "toxo " not in line and "toxo=" not in line]
    path = tmp_path / "parameters.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decap.DecapError, match="no toxo"):
        decap.oxide_thickness("sg13_lv_nmos", path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="missing"):
        decap.oxide_thickness("sg13_lv_nmos", tmp_path / "absent.lib")


def test_missing_corner_factor_fails(tmp_path):
    original = (spice.kit_root() / spice.MOS_LIBRARY).read_text()
    path = tmp_path / "corners.lib"
    path.write_text(original.replace(".param sg13g2_lv_nmos_toxo ", ".param sg13g2_lv_nmos_dropped "))
    with pytest.raises(decap.DecapError, match="sets no sg13g2_lv_nmos_toxo"):
        decap.corner_factor("sg13_lv_nmos", path, "tt")


def test_missing_corner_section_fails():
    with pytest.raises(decap.DecapError, match="no section mos_nokit"):
        decap.corner_factor("sg13_lv_nmos", spice.kit_root() / spice.MOS_LIBRARY, "nokit")


# Output of ngspice

@pytest.mark.parametrize(
    "output",
    [
        pytest.param("", id="empty"),
        pytest.param(printout("banana", "466"), id="garbled-capacitance"),
        pytest.param("leak_pa = 466\n", id="capacitance-missing"),
        pytest.param(printout("0", "466"), id="zero-capacitance"),
        pytest.param(printout("-406", "466"), id="inductive"),
        pytest.param(printout("406", "0.000000e+00"), id="zero-leakage"),
        pytest.param(printout("406", "466") + "cap_ff = 407\n", id="printed-twice"),
    ],
)
def test_garbled_or_missing_output_fails(output):
    with pytest.raises((decap.DecapError, spice.SimulationError)):
        decap.read_figures(NMOS_SAMPLE, output)


def test_script_fails_on_garbled_output_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: printout("banana", "466"))
    table = tmp_path / "table.rst"
    assert decap.main(["--folder", str(tmp_path / "runs"), "--table", str(table)]) == 1
    assert "FAIL" in capsys.readouterr().err
    assert not table.exists()


def test_script_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decap, "deck", lambda sample, view, corner: "Broken deck\nxdecap plate 0 nokit_decap\n.end\n")
    assert decap.main(["--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "table.rst")]) == 1
    error = capsys.readouterr().err
    print(f"decap test: {error.strip()}")
    assert "FAIL" in error


def test_script_fails_on_a_missing_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert decap.main(["--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "table.rst")]) == 1
    assert "is missing" in capsys.readouterr().err


# Committed table

def test_committed_table_equals_a_fresh_run(tmp_path):
    assert decap.main(["--check", "--folder", str(tmp_path)]) == 0


def test_check_fails_on_an_edited_table(tmp_path, capsys):
    lines = decap.TABLE.read_text().splitlines()
    row = lines.index(f"   * - {NMOS_SAMPLE.device}")
    lines[row + 4] += "1"
    edited = tmp_path / "table.rst"
    edited.write_text("\n".join(lines) + "\n")
    assert decap.main(["--check", "--folder", str(tmp_path / "runs"), "--table", str(edited)]) == 1
    assert "differs" in capsys.readouterr().err


def test_check_fails_on_a_missing_table(tmp_path, capsys):
    assert decap.main(["--check", "--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "absent.rst")]) == 1
    assert "missing" in capsys.readouterr().err


def test_table_starts_with_the_generated_line():
    first = decap.TABLE.read_text().splitlines()[0]
    assert first.startswith(".. Generated by scripts/decap_capacitance.py")
    assert "Do not edit" in first
