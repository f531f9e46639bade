"""Own runs of the benches."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from capsa import spice

# Paths from the project's root, where make and the scripts run
LIMITS = Path("signoff/sram.limits.toml")


@dataclass(frozen=True)
class Corner:
    """A process, supply and temperature, and the mismatch seed of one sample where it is one."""

    name: str
    process: str
    vdd: float
    temperature: float
    seed: int | None = None


# Crossings of the datasheet range that no locked corner covers
CROSSINGS = (
    Corner("ss_1v08_m40", "ss", 1.08, -40.0),
    Corner("ff_1v08_85", "ff", 1.08, 85.0),
    Corner("ff_1v32_m40", "ff", 1.32, -40.0),
)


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


def sample_name(corner: str, seed: int) -> str:
    """A mismatch sample's name, as signoff names its run."""
    return f"{corner}_sample_{seed}"


def sample(corner: Corner, seed: int) -> Corner:
    """One mismatch sample at a corner."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise spice.SimulationError(f"a mismatch seed must be a whole number from 1, not {seed!r}")
    return Corner(sample_name(corner.name, seed), corner.process, corner.vdd, corner.temperature, seed)


def deck(netlists: list[Path], corner: Corner, bench: Path) -> str:
    """The bench with the models, corner and cells that signoff would supply."""
    bench = Path(bench)
    if not bench.is_file():
        raise spice.SimulationError(f"bench {bench} is missing")
    title, *body = bench.read_text().splitlines()
    header = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C"]

    # Draw a mismatch sample from the corner's mismatch section with a fixed seed
    if corner.seed is None:
        header += spice.model_lines(corner.process)
    else:
        header += [*spice.model_lines(f"{corner.process}_mismatch"), f".option seed={corner.seed}"]
    header += [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise spice.SimulationError(f"netlist {netlist} is missing")
        header.append(f".include {Path(netlist).resolve()}")
    return "\n".join([title, *header, *body]) + "\n"
