"""Batch ngspice runs of the own checks."""

import math
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# Corner library of the lv devices, relative to the kit
MOS_LIBRARY = Path("libs.tech/ngspice/models/cornerMOSlv.lib")
SPICEINIT = Path("libs.tech/ngspice/.spiceinit")

# Every run is bounded; a run that passes this is a failure, never a partial result
TIMEOUT_SECONDS = 300

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or printed less than it was asked for."""


def kit_root() -> Path:
    """The kit folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    kit = Path(root) / KIT
    if not (kit / MOS_LIBRARY).is_file():
        raise SimulationError(f"{kit / MOS_LIBRARY} is missing")
    return kit


def model_lines(process: str = "tt") -> list[str]:
    """The .lib line of the lv MOS models at a process corner."""
    return [f".lib {kit_root() / MOS_LIBRARY} mos_{process}"]


def number(text: str, where: str) -> float:
    """A SPICE number such as 0.1005p, 12k or 2.88758e-15; anything else fails naming where."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {text!r} is not finite")
    return value


def write_spiceinit(folder: Path) -> Path:
    """The kit's start-up file in folder, with one thread for the device loads."""
    path = Path(folder) / ".spiceinit"
    path.write_text((kit_root() / SPICEINIT).read_text() + "\nset num_threads=1\n")
    return path


def run(deck: str, folder: Path, name: str = "run") -> str:
    """Run one deck in batch mode on one thread and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Load the kit's compiled models from its own start-up file, on one thread
    # ngspice loads devices on several OpenMP threads unless num_threads is set, whatever OMP_NUM_THREADS says.
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_SECONDS,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {TIMEOUT_SECONDS} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path} failed with exit code {result.returncode}; see {folder / name}.log")
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"{path}: {errors[0].strip()}")
    return output


def printed(output: str) -> dict:
    """Every 'name = value' line, by lower-case name, as text."""
    lines = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            lines.setdefault(match.group(1).lower(), []).append(match.group(2))
    return lines


def values(output: str, names: list[str]) -> dict:
    """Read 'name = number' lines; each name asked for must be printed once, as a finite number."""
    lines = printed(output)
    result = {}
    for name in names:
        texts = lines.get(name.lower(), [])
        if not texts:
            raise SimulationError(f"{name} was not printed")
        if len(texts) > 1:
            raise SimulationError(f"{name} is printed {len(texts)} times")
        try:
            number = float(texts[0])
        except ValueError as error:
            raise SimulationError(f"{name} = {texts[0]!r} is not a number") from error
        if not math.isfinite(number):
            raise SimulationError(f"{name} = {texts[0]} is not finite")
        result[name] = number
    return result
