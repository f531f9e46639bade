"""Pelgrom estimate of the sense amplifier's offset."""

import math
import shutil
from pathlib import Path

import pytest

from conftest import load_script

offset_estimate = load_script("offset_estimate")
Pair = offset_estimate.Pair

# The kit's lv NMOS coefficient for one device, in mV um
COEFFICIENT = 3.9


def copied_models(folder: Path) -> Path:
    """The two mismatch files of the kit in a folder of their own."""
    for name in (offset_estimate.PARAMETERS_FILE, offset_estimate.MODEL_FILE):
        shutil.copy(offset_estimate.models_folder() / name, folder / name)
    return folder


def test_kit_coefficient_is_read_with_its_scaling():
    value = offset_estimate.coefficient_mv_um(offset_estimate.models_folder())
    print(f"offset estimate: kit coefficient {value:g} mV um")
    assert value == pytest.approx(COEFFICIENT)


def test_pair_sigma_is_the_root_of_two_devices():
    # One device of 2 um by 0.4 um has 3.9 / sqrt(0.8) mV, and the pair's difference the root of 2 more
    value = offset_estimate.pair_sigma_mv(COEFFICIENT, Pair(2.0, 0.4))
    print(f"offset estimate: pair of 2 um by 0.4 um, {value:.3f} mV")
    assert value == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(0.8))


@pytest.mark.parametrize("pair", [Pair(2.0, 0.4), Pair(0.6, 0.4)])
def test_doubled_area_lowers_sigma_by_root_two(pair):
    base = offset_estimate.pair_sigma_mv(COEFFICIENT, pair)
    wider = offset_estimate.pair_sigma_mv(COEFFICIENT, Pair(2 * pair.width, pair.length))
    longer = offset_estimate.pair_sigma_mv(COEFFICIENT, Pair(pair.width, 2 * pair.length))
    print(f"offset estimate: {pair}: {base:.3f} mV, doubled width {wider:.3f} mV, doubled length {longer:.3f} mV")
    assert wider == pytest.approx(base / math.sqrt(2))
    assert longer == pytest.approx(base / math.sqrt(2))


def test_swapped_width_and_length_keep_each_pair_sigma():
    # The kit scales the threshold with the gate area alone
    bit_line, reference = Pair(2.0, 0.4), Pair(0.6, 0.4)
    given = offset_estimate.offset_sigma_mv(COEFFICIENT, bit_line, reference, 0.3)
    swapped = offset_estimate.offset_sigma_mv(COEFFICIENT, Pair(0.4, 2.0), Pair(0.4, 0.6), 0.3)
    print(f"offset estimate: given {given[2]:.3f} mV, width and length swapped {swapped[2]:.3f} mV")
    assert swapped == pytest.approx(given)


def test_swapped_pairs_weight_the_other_pair():
    bit_line, reference = Pair(2.0, 0.4), Pair(0.6, 0.4)
    large = offset_estimate.pair_sigma_mv(COEFFICIENT, bit_line)
    small = offset_estimate.pair_sigma_mv(COEFFICIENT, reference)
    given = offset_estimate.offset_sigma_mv(COEFFICIENT, bit_line, reference, 0.3)
    swapped = offset_estimate.offset_sigma_mv(COEFFICIENT, reference, bit_line, 0.3)
    print(f"offset estimate: given {given[2]:.3f} mV, pairs swapped {swapped[2]:.3f} mV")
    assert given[:2] == pytest.approx((large, 0.3 * small))
    assert swapped[:2] == pytest.approx((small, 0.3 * large))
    assert swapped[2] == pytest.approx(math.hypot(small, 0.3 * large))
    assert swapped[2] > given[2]


def test_amplifier_estimate_at_its_drawn_sizes(capsys, frame):
    from capsa.cells.sense_amp import SenseAmp

    # Read each pair's half A from its SPICE view, as the simulator sees it
    amplifier = SenseAmp(frame)
    halves = []
    for pair in (amplifier.input_pair, amplifier.reference_pair):
        device = next(line for line in pair.spice().splitlines() if line.startswith("XA "))
        sizes = dict(field.split("=") for field in device.split() if "=" in field)
        halves.append((float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))))
    print(f"offset estimate: halves of {halves[0]} and {halves[1]} um, weight {amplifier.weight:g}")

    # Work each pair's sigma by hand
    large = math.sqrt(2) * 3.9 / math.sqrt(halves[0][0] * halves[0][1])
    small = amplifier.weight * math.sqrt(2) * 3.9 / math.sqrt(halves[1][0] * halves[1][1])

    # Run the script on the kit
    assert offset_estimate.main([]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert f"bit_line_sigma_mv = {large:.3f}" in printed
    assert f"reference_sigma_mv = {small:.3f}" in printed
    assert f"offset_sigma_mv = {math.hypot(large, small):.3f}" in printed


def test_pair_without_area_fails():
    with pytest.raises(offset_estimate.EstimateError) as error:
        offset_estimate.pair_sigma_mv(COEFFICIENT, Pair(0.0, 0.4))
    print(f"offset estimate: {error.value}")


@pytest.mark.parametrize("name", ["PARAMETERS_FILE", "MODEL_FILE"])
def test_missing_model_file_fails(tmp_path, name):
    folder = copied_models(tmp_path)
    (folder / getattr(offset_estimate, name)).unlink()
    with pytest.raises(offset_estimate.EstimateError) as error:
        offset_estimate.coefficient_mv_um(folder)
    print(f"offset estimate: {error.value}")
    assert offset_estimate.main(["--models", str(folder)]) == 1


@pytest.mark.parametrize("old, new", [
    (".param sg13g2_lv_nmos_delvto_mm  = 0.0039", ".param sg13g2_lv_nmos_delvto_mm  = garbled"),
    (".param sg13g2_lv_nmos_delvto_mm  = 0.0039", ".param sg13g2_lv_nmos_delvto_mm  = 3.9"),
    (".param sg13g2_lv_nmos_delvto_mm  = 0.0039", "* coefficient taken out"),
])
def test_garbled_coefficient_fails(tmp_path, old, new):
    folder = copied_models(tmp_path)
    path = folder / offset_estimate.PARAMETERS_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(offset_estimate.EstimateError) as error:
        offset_estimate.coefficient_mv_um(folder)
    print(f"offset estimate: {error.value}")


@pytest.mark.parametrize("old, new", [
    ("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(m*w*1e6)"),
    (".subckt sg13_lv_nmos ", ".subckt nokit_nmos "),
])
def test_other_scaling_of_the_threshold_fails(tmp_path, old, new):
    folder = copied_models(tmp_path)
    path = folder / offset_estimate.MODEL_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(offset_estimate.EstimateError) as error:
        offset_estimate.coefficient_mv_um(folder)
    print(f"offset estimate: {error.value}")
