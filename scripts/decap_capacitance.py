"""Decap capacitance and gate leakage."""

import argparse
import difflib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from capsa import spice  # noqa: E402
from capsa.primitives.decap_array import DecapArray  # noqa: E402
from capsa.study import bench  # noqa: E402
from capsa.study.bench import Corner  # noqa: E402

TABLE = REPO / "doc" / "decap_table.rst"
LIMITS = REPO / bench.LIMITS
CORNER = "tt"

# Decap unit of the tile, and the same unit in NMOS, which leaks six times more through its gate
SAMPLES = (
    DecapArray("sg13_lv_pmos", 2.0, 2.0, 4, 2),
    DecapArray("sg13_lv_nmos", 2.0, 2.0, 4, 2),
)

# Small-signal frequency, far below the corner of the gate's own RC
FREQUENCY_HZ = 1e6

# Model parameters of the lv devices, relative to the kit
PARAMETERS = Path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib")

# Oxide permittivity, as the models' epsroxo
EPSILON_0 = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9

# Capacitance per gate area over Cox that the run may show
# Inversion capacitance falls below Cox because poly depletion and the inversion
# layer add about 0.5 to 1 nm in series with the 2 nm oxide, while overlap and
# fringe add a few percent at 2 um length. A figure off by 2 either way falls outside.
BAND = (0.6, 1.1)


class DecapError(ValueError):
    """A model file or run that gives no figure to trust."""


@dataclass(frozen=True)
class Figures:
    """What one run measured on one array."""

    decap: DecapArray
    capacitance_ff: float
    leakage_pa: float
    cell_area_um2: float

    @property
    def per_gate_area(self) -> float:
        return self.capacitance_ff / self.decap.gate_area_um2

    @property
    def per_cell_area(self) -> float:
        return self.capacitance_ff / self.cell_area_um2

    @property
    def leakage_per_gate_area(self) -> float:
        return self.leakage_pa / self.decap.gate_area_um2


def deck(decap: DecapArray, view: Path, corner: Corner) -> str:
    """Operating point for the gate leakage, then one AC point for the capacitance."""
    lines = [
        f"Decap capacitance of {decap.name}",
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C",
        *spice.model_lines(corner.process),
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
        f".include {view.resolve()}",
        f"xdecap plate 0 {decap.name}",
        "vplate plate 0 dc {vdd} ac 1",
        ".control",
        "set noaskquit",
        "op",
        "let leak_pa = -i(vplate)*1e12",
        "print leak_pa",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cap_ff = -imag(i(vplate))/(2*pi*{FREQUENCY_HZ:g})*1e15",
        "print cap_ff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(decap: DecapArray, output: str) -> Figures:
    """Capacitance and leakage of one printout, each printed once as a positive number."""
    values = spice.values(output, ["cap_ff", "leak_pa"])
    for name, value in values.items():
        if value <= 0:
            raise DecapError(f"{decap.name}: {name} = {value:g} is not a positive figure")
    area = decap.draw().bbox().area() / 1e6
    return Figures(decap, values["cap_ff"], values["leak_pa"], area)


def measure(decap: DecapArray, folder: Path, corner: Corner) -> Figures:
    """One ngspice run on the SPICE view of an array."""
    folder = Path(folder) / decap.name
    folder.mkdir(parents=True, exist_ok=True)
    view = folder / f"{decap.name}.spice"
    view.write_text(decap.spice())
    print(
        f"decap_capacitance: {decap.name}: op and ac at {FREQUENCY_HZ / 1e6:g} MHz, "
        f"{corner.name} ({corner.vdd:g} V, {corner.temperature:g} C)"
    )
    output = spice.run(deck(decap, view, corner), folder, "capacitance")
    return read_figures(decap, output)


def model_factor(device: str) -> str:
    """Name of the corner factor that scales a device's toxo."""
    return device.replace("sg13_", "sg13g2_") + "_toxo"


def oxide_thickness(device: str, parameters: Path) -> float:
    """toxo of a device in metres, from the model parameters before the corner factor."""
    parameters = Path(parameters)
    if not parameters.is_file():
        raise DecapError(f"model parameters {parameters} are missing")
    factor = model_factor(device)
    pattern = re.compile(rf"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*{factor}'")
    found = {float(match.group(1)) for match in pattern.finditer(parameters.read_text())}
    if not found:
        raise DecapError(f"{parameters} gives no toxo scaled by {factor}")
    if len(found) > 1:
        raise DecapError(f"{parameters} gives {len(found)} different toxo values for {device}")
    return found.pop()


def corner_factor(device: str, library: Path, process: str) -> float:
    """The corner's factor on toxo, from the .LIB section of the process."""
    library = Path(library)
    if not library.is_file():
        raise DecapError(f"corner library {library} is missing")
    section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL\s+mos_{process}\b", library.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise DecapError(f"{library} has no section mos_{process}")
    factor = model_factor(device)
    match = re.search(rf"^\s*\.param\s+{factor}\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.MULTILINE)
    if not match:
        raise DecapError(f"section mos_{process} of {library} sets no {factor}")
    return float(match.group(1))


def oxide_capacitance(device: str, process: str, kit: Path | None = None) -> tuple[float, float]:
    """Cox in fF/um2 and the toxo in metres that it comes from."""
    kit = Path(kit) if kit else spice.kit_root()
    thickness = oxide_thickness(device, kit / PARAMETERS) * corner_factor(device, kit / spice.MOS_LIBRARY, process)
    return OXIDE_PERMITTIVITY * EPSILON_0 / thickness * 1e3, thickness


def judge(figures: Figures, cox: float) -> float:
    """Capacitance per gate area over Cox, which must lie within the band."""
    ratio = figures.per_gate_area / cox
    low, high = BAND
    if not low <= ratio <= high:
        raise DecapError(
            f"{figures.decap.name}: {figures.per_gate_area:.3f} fF/um2 is {ratio:.3f} of Cox {cox:.3f} fF/um2, outside {low:g} to {high:g}"
        )
    return ratio


def table(rows: list[Figures], corner: Corner) -> str:
    """The reStructuredText table of every array."""
    lines = [
        f".. Generated by scripts/decap_capacitance.py from the SPICE view of each array at {corner.process}, "
        f"{corner.vdd:g} V, {corner.temperature:g} C. Do not edit.",
        "",
        ".. list-table:: Capacitance and gate leakage of the decap arrays",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Unit W/L (um)",
        "     - Units",
        "     - Gate area (um2)",
        "     - Capacitance (fF)",
        "     - Per gate area (fF/um2)",
        "     - Per cell area (fF/um2)",
        "     - Gate leakage (pA/um2)",
    ]
    for row in rows:
        decap = row.decap
        lines += [
            f"   * - {decap.device}",
            f"     - {decap.unit_width:g}/{decap.unit_length:g}",
            f"     - {decap.units_x} x {decap.units_y}",
            f"     - {decap.gate_area_um2:.2f}",
            f"     - {row.capacitance_ff:.1f}",
            f"     - {row.per_gate_area:.2f}",
            f"     - {row.per_cell_area:.2f}",
            f"     - {row.leakage_per_gate_area:.3g}",
        ]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Measure decap capacitance and gate leakage with ngspice")
    parser.add_argument("--folder", type=Path, default=Path("build/decap_capacitance"))
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--check", action="store_true", help="compare with the committed table and write nothing")
    arguments = parser.parse_args(argv)
    try:
        corner = bench.read_corner(CORNER, arguments.limits)
        rows = []
        for decap in SAMPLES:
            figures = measure(decap, arguments.folder, corner)
            cox, thickness = oxide_capacitance(decap.device, corner.process)
            ratio = judge(figures, cox)
            print(
                f"decap_capacitance: {decap.name}: {figures.capacitance_ff:.1f} fF, "
                f"{figures.per_gate_area:.3f} fF/um2 of gate, {figures.per_cell_area:.3f} fF/um2 of cell, "
                f"{figures.leakage_per_gate_area:.4g} pA/um2 of gate"
            )
            print(
                f"decap_capacitance: {decap.name}: Cox {cox:.3f} fF/um2 from toxo {thickness * 1e9:.4g} nm, "
                f"ratio {ratio:.3f} within {BAND[0]:g} to {BAND[1]:g}"
            )
            rows.append(figures)
    except (DecapError, spice.SimulationError) as error:
        print(f"decap_capacitance: FAIL: {error}", file=sys.stderr)
        return 1
    text = table(rows, corner)

    # Compare with the committed table
    if arguments.check:
        if not arguments.table.is_file():
            print(f"decap_capacitance: FAIL: {arguments.table} is missing", file=sys.stderr)
            return 1
        committed = arguments.table.read_text()
        if committed != text:
            difference = difflib.unified_diff(committed.splitlines(), text.splitlines(), "committed", "fresh run", lineterm="")
            print("\n".join(difference), file=sys.stderr)
            print(f"decap_capacitance: FAIL: {arguments.table} differs from a fresh run", file=sys.stderr)
            return 1
        print(f"decap_capacitance: {arguments.table} equals a fresh run")
        return 0

    # Write the table
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(text)
    print(f"decap_capacitance: table written to {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
