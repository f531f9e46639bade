"""Fault patches."""

import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import REPO, edited_table

FAULTS = REPO / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))

# Device and size that each sizing fault changes, and the row that it is meant to fail
CHANGES = {
    "weak_access_min_length": ("PGL", "length", "spec:leak0_ratio"),
    "weak_pulldown_narrow": ("PDR", "width", "spec:read_snm1"),
}
SIZING_PATCHES = [patch for patch in PATCHES if patch.stem in CHANGES]

# Drawing faults and the item that each must fail
DRAWN = {"poly_spacing_cut": "drc:sample_matched_pair"}

# Faults caught by an own check, with the text that the check must print
CHECKED = {"guard_ring_broken": "Activ is open", "write_driver_rail_close": "sample_column_pair/M1.e: 0.210 um"}

# Decoder faults and the bench row that each must fail
DECODED = {"wordlines_swapped": "spec:decoder_wrong_rows", "predecoder_miswired": "spec:decoder_wrong_rows"}


def patched_copy(folder, patch):
    """A copy of the package with one fault patch applied."""
    shutil.copytree(REPO / "capsa", folder / "capsa", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def sizes_in(folder, table) -> dict:
    """Width and length of each device of bitcell_asym, as the copy's reader gives them."""
    code = (
        "import sys; from capsa.cells.table import load_table; "
        "cell = load_table(sys.argv[1])['bitcell_asym']; "
        "print(' '.join(f'{name}={size.width},{size.length}' for name, size in cell.devices.items()))"
    )
    result = subprocess.run([sys.executable, "-c", code, str(table)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    sizes = {}
    for word in result.stdout.split():
        name, numbers = word.split("=")
        width, length = numbers.split(",")
        sizes[name] = {"width": float(width), "length": float(length)}
    return sizes


def test_every_fault_has_a_patch_and_an_entry():
    print(f"faults: {len(PATCHES)} patches in {FAULTS}")
    assert {patch.stem for patch in PATCHES} == set(CHANGES) | set(DRAWN) | set(CHECKED) | set(DECODED)
    entries = tomllib.loads((REPO / "signoff" / "sram.toml").read_text())["fault"]
    listed = {entry["patch"]: entry.get("fails") for entry in entries}
    expected = {name: fails for name, (_, _, fails) in CHANGES.items()} | DRAWN | DECODED
    for name, fails in expected.items():
        assert listed[f"tests/faults/{name}.patch"] == fails
    says = {entry["patch"]: entry.get("says") for entry in entries}
    for name, text in CHECKED.items():
        assert says[f"tests/faults/{name}.patch"] == text


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", SIZING_PATCHES, ids=lambda path: path.stem)
def test_patch_changes_only_its_device(patch, tmp_path):
    print(f"faults: applying {patch.name} to a copy")
    device, size, _ = CHANGES[patch.stem]

    # Draw the device away from the fault's value, so the change shows
    value = "0.5" if size == "length" else "0.3"
    table = edited_table(tmp_path, "bitcell_asym", device, "l" if size == "length" else "w", value)
    clean = sizes_in(REPO, table)
    faulty = sizes_in(patched_copy(tmp_path / "copy", patch), table)

    expected = 0.13 if patch.stem == "weak_access_min_length" else clean["PGR"]["width"]
    assert clean[device][size] == float(value)
    assert faulty[device][size] == pytest.approx(expected)
    assert {name: sizes for name, sizes in faulty.items() if name != device} == {
        name: sizes for name, sizes in clean.items() if name != device
    }


def test_garbled_patch_does_not_apply(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text((FAULTS / "weak_access_min_length.patch").read_text().replace("devices[name] = read_device", "devices[name] = read_nothing"))
    shutil.copytree(REPO / "capsa", tmp_path / "capsa", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(garbled)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0


def poly_spacings(folder) -> list[int]:
    """Widths in nm of every GatPoly space under Gat.b in the matched pair sample drawn by the copy in folder."""
    code = (
        "from capsa.cells.samples import MatchedPairSample; from capsa.tech import load_kit; "
        "kit = load_kit('ihp-sg13g2'); poly = MatchedPairSample().draw().region('GatPoly'); "
        "print(' '.join(str(pair.distance()) for pair in poly.space_check(kit.value('Gat.b')).each()))"
    )
    result = subprocess.run([sys.executable, "-c", code], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [int(word) for word in result.stdout.split()]


def test_poly_spacing_cut_draws_one_space_under_gat_b(tmp_path):
    print("faults: applying poly_spacing_cut.patch to a copy")
    assert poly_spacings(REPO) == []
    spaces = poly_spacings(patched_copy(tmp_path / "copy", FAULTS / "poly_spacing_cut.patch"))
    print(f"faults: GatPoly spaces under Gat.b in the copy: {spaces} nm")
    assert spaces == [170]


def drawn_check(folder, out, cell: str, script: str, *arguments: str) -> subprocess.CompletedProcess:
    """Draw a cell with the copy in folder and run an own check on its merged GDS."""
    build = subprocess.run([sys.executable, "-m", "capsa.build", cell, "--out", str(out)], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    gds = out / "gds" / f"{cell}.gds"
    merge = [sys.executable, str(REPO / "scripts" / "merge_gds.py"), str(gds), str(out / "gds" / f"{cell}.parts")]
    assert subprocess.run(merge, capture_output=True, text=True).returncode == 0
    check = [sys.executable, str(REPO / "scripts" / script), str(gds), *arguments]
    return subprocess.run(check, capture_output=True, text=True)


def test_guard_ring_broken_fails_the_continuity_check_on_the_sense_amplifier(tmp_path):
    print("faults: checking the sense amplifier's ring, clean and with guard_ring_broken.patch")
    clean = drawn_check(REPO, tmp_path / "clean", "sense_amp", "guard_ring_check.py", "guard_ring_*")
    assert clean.returncode == 0, clean.stdout
    copy = patched_copy(tmp_path / "copy", FAULTS / "guard_ring_broken.patch")
    faulty = drawn_check(copy, tmp_path / "faulty", "sense_amp", "guard_ring_check.py", "guard_ring_*")
    print(faulty.stdout)
    assert faulty.returncode == 1
    assert CHECKED["guard_ring_broken"] in faulty.stdout


def test_write_driver_rail_close_fails_the_wide_space_check_on_the_column_pair(tmp_path):
    print("faults: checking the column pair's spaces, clean and with write_driver_rail_close.patch")
    clean = drawn_check(REPO, tmp_path / "clean", "sample_column_pair", "wide_space_check.py")
    assert clean.returncode == 0, clean.stdout
    copy = patched_copy(tmp_path / "copy", FAULTS / "write_driver_rail_close.patch")
    faulty = drawn_check(copy, tmp_path / "faulty", "sample_column_pair", "wide_space_check.py")
    print(faulty.stdout)
    assert faulty.returncode == 1
    assert CHECKED["write_driver_rail_close"] in faulty.stdout
