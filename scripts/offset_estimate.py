"""Sense amplifier offset estimate."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402

# Model files of the lv MOS mismatch, under the kit's ngspice models
PARAMETERS_FILE = "sg13g2_moslv_mismatch.lib"
MODEL_FILE = "sg13g2_moslv_mod_mismatch.lib"
COEFFICIENT = "sg13g2_lv_nmos_delvto_mm"

# The kit draws each device's threshold shift from this Gaussian, whose sigma is
# its second argument over its third, with W and L in metres
DRAW = f"agauss(0,{COEFFICIENT}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))"


class EstimateError(RuntimeError):
    """A model file that is missing, or that doesn't scale the threshold as this estimate reads it."""


@dataclass(frozen=True)
class Pair:
    """One half of a matched pair, its whole gate width and length in um."""

    width: float
    length: float


def models_folder() -> Path:
    """The kit's ngspice models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root) / spice.KIT / "libs.tech" / "ngspice" / "models"


def read_text(path: Path) -> str:
    if not path.is_file():
        raise EstimateError(f"{path} is missing")
    return path.read_text()


def coefficient_mv_um(folder: Path) -> float:
    """The lv NMOS threshold coefficient in mV um, after checking how the kit scales it."""
    parameters = read_text(folder / PARAMETERS_FILE)
    model = read_text(folder / MODEL_FILE)

    # Read the coefficient in V um
    match = re.search(rf"^\s*\.param\s+{COEFFICIENT}\s*=\s*(\S+)\s*$", parameters, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise EstimateError(f"{folder / PARAMETERS_FILE} sets no {COEFFICIENT}")
    try:
        value = spice.number(match.group(1), f"{COEFFICIENT} in {folder / PARAMETERS_FILE}")
    except spice.SimulationError as error:
        raise EstimateError(str(error)) from error
    if not 0 < value < 1:
        raise EstimateError(f"{COEFFICIENT} = {match.group(1)} is not a threshold sigma in V um")

    # Check that every lv NMOS draws its shift from it over the root of its area
    draws = re.findall(r"delvto\s*=\s*'([^']*)'", lv_nmos_subckt(model, folder / MODEL_FILE))
    if not draws or any(re.sub(r"\s", "", draw) != DRAW for draw in draws):
        raise EstimateError(f"the lv NMOS of {folder / MODEL_FILE} does not draw delvto as {DRAW}")
    return value * 1000


def lv_nmos_subckt(text: str, path: Path) -> str:
    match = re.search(r"^\.subckt\s+sg13_lv_nmos\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise EstimateError(f"{path} has no subcircuit sg13_lv_nmos")
    return match.group(1)


def pair_sigma_mv(coefficient: float, pair: Pair) -> float:
    """Sigma of the threshold difference between the two halves, in mV."""
    if pair.width <= 0 or pair.length <= 0:
        raise EstimateError(f"a pair of {pair.width} um by {pair.length} um has no area")
    return math.sqrt(2) * coefficient / math.sqrt(pair.width * pair.length)


def offset_sigma_mv(coefficient: float, bit_line: Pair, reference: Pair, weight: float) -> tuple[float, float, float]:
    """Sigma of the bit-line pair, of the reference pair scaled by its weight, and their root sum of squares, in mV."""
    first = pair_sigma_mv(coefficient, bit_line)
    second = weight * pair_sigma_mv(coefficient, reference)
    return first, second, math.hypot(first, second)


def amplifier_pairs() -> tuple[Pair, Pair, float]:
    """The two pairs of the sense amplifier as the generator draws them, and its weight."""
    from capsa.cells.bitcell import BitcellCore
    from capsa.cells.column import ColumnFrame
    from capsa.cells.sense_amp import SenseAmp
    from capsa.cells.table import load_table

    amplifier = SenseAmp(ColumnFrame(BitcellCore(load_table()["bitcell_asym"])))
    bit_line, reference = (half_of(pair) for pair in (amplifier.input_pair, amplifier.reference_pair))
    return bit_line, reference, amplifier.weight


def half_of(pair) -> Pair:
    """One half of a matched pair, all its fingers together."""
    half = pair.half
    return Pair(half.width * half.fingers, half.length)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", type=Path, help="the kit's ngspice models folder")
    arguments = parser.parse_args(argv)

    # Read the kit's coefficient
    try:
        folder = arguments.models or models_folder()
        coefficient = coefficient_mv_um(folder)
        bit_line, reference, weight = amplifier_pairs()
        first, second, total = offset_sigma_mv(coefficient, bit_line, reference, weight)
    except (EstimateError, spice.SimulationError) as error:
        print(f"offset_estimate: FAIL: {error}", file=sys.stderr)
        return 1

    # Report each term
    print(f"offset_estimate: {COEFFICIENT} {coefficient:g} mV um for one device, from {folder / PARAMETERS_FILE}")
    print(f"offset_estimate: bit-line pair, each half W {bit_line.width:g} um, L {bit_line.length:g} um")
    print(f"bit_line_sigma_mv = {first:.3f}")
    print(f"offset_estimate: reference pair, each half W {reference.width:g} um, L {reference.length:g} um, weight {weight:g}")
    print(f"reference_sigma_mv = {second:.3f}")
    print(f"offset_sigma_mv = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
