"""Own runs of the leakage bench."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from capsa.sizing import spice

# Paths from the project's root, where make and the scripts run
DECK = Path("benches/leakage.sp")
LIMITS = Path("signoff/sram.limits.toml")

# Cell, state and bias of each operating-point figure, each with a transient average beside it
CELL_FIGURES = {
    "leak0_asym_pa": ("bitcell_asym", "zero", "standby"),
    "leak1_asym_pa": ("bitcell_asym", "one", "standby"),
    "leak0_sym_pa": ("bitcell_sym", "zero", "standby"),
    "leak1_sym_pa": ("bitcell_sym", "one", "standby"),
    "leak0_peer_pa": ("kit_size_peer", "zero", "standby"),
    "leak1_peer_pa": ("kit_size_peer", "one", "standby"),
    "leak0_bllow_asym_pa": ("bitcell_asym", "zero", "bl_low"),
    "leak1_bllow_asym_pa": ("bitcell_asym", "one", "bl_low"),
    "leak0_bllow_sym_pa": ("bitcell_sym", "zero", "bl_low"),
    "leak1_bllow_sym_pa": ("bitcell_sym", "one", "bl_low"),
}
LEAKAGE_FIGURES = tuple(CELL_FIGURES)

# Numerator and denominator figure of each ratio
RATIOS = {
    "ratio0": ("leak0_asym_pa", "leak0_sym_pa"),
    "ratio1": ("leak1_asym_pa", "leak1_sym_pa"),
    "ratio0_peer": ("leak0_asym_pa", "leak0_peer_pa"),
    "ratio1_peer": ("leak1_asym_pa", "leak1_peer_pa"),
    "ratio0_bllow": ("leak0_bllow_asym_pa", "leak0_bllow_sym_pa"),
    "ratio1_bllow": ("leak1_bllow_asym_pa", "leak1_bllow_sym_pa"),
}


def transient_name(figure: str) -> str:
    """Name of the transient average of an operating-point figure."""
    return figure.removesuffix("_pa") + "_tran_pa"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def read_corner(name: str, limits: Path = LIMITS) -> Corner:
    """One corner of the locked specification."""
    limits = Path(limits)
    if not limits.is_file():
        raise spice.SimulationError(f"limits file {limits} is missing")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise spice.SimulationError(f"limits file {limits} can't be read: {error}") from error
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    raise spice.SimulationError(f"limits file {limits} has no corner {name!r}")


def deck(netlists: list[Path], corner: Corner, bench: Path = DECK) -> str:
    """The bench with the models, corner and cells that signoff would supply."""
    bench = Path(bench)
    if not bench.is_file():
        raise spice.SimulationError(f"bench {bench} is missing")
    title, *body = bench.read_text().splitlines()
    header = [
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C",
        *spice.model_lines(corner.process),
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise spice.SimulationError(f"netlist {netlist} is missing")
        header.append(f".include {Path(netlist).resolve()}")
    return "\n".join([title, *header, *body]) + "\n"


def run(netlists: list[Path], corner: Corner, folder: Path, bench: Path = DECK) -> dict:
    """Every figure of one run of the bench."""
    output = spice.run(deck(netlists, corner, bench), folder, "leakage")
    names = [*LEAKAGE_FIGURES, *RATIOS, *(transient_name(figure) for figure in LEAKAGE_FIGURES)]
    return spice.values(output, names)
