"""Own runs of the benches."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from capsa.sizing import spice

# Paths from the project's root, where make and the scripts run
LIMITS = Path("signoff/sram.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def read_limits(limits: Path = LIMITS) -> dict:
    """The locked specification."""
    limits = Path(limits)
    if not limits.is_file():
        raise spice.SimulationError(f"limits file {limits} is missing")
    try:
        return tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise spice.SimulationError(f"limits file {limits} can't be read: {error}") from error


def read_corner(name: str, limits: Path = LIMITS) -> Corner:
    """One corner of the locked specification."""
    for entry in read_limits(limits).get("corner", []):
        if entry.get("name") == name:
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    raise spice.SimulationError(f"limits file {limits} has no corner {name!r}")


def deck(netlists: list[Path], corner: Corner, bench: Path) -> str:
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
