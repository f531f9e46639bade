"""Precharge and write-stack hand estimates."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.study import bench  # noqa: E402

# Bit-line load in fF: the column's 16 cells with their wire, from the bit-line
# hand check of array16 at tt, then the sense amplifier's input gate of
# 4 um by 0.4 um at 12.7 fF/um2, then the drains of two precharge devices and
# the write driver's upper stack device and the periphery's Metal2
LOAD_FF = {"cells": 16.1, "sense_input": 20.3, "drains": 1.5, "wire": 0.5}

# Pull-up size in um
WIDTH = 0.8
LENGTH = 0.13

# Each device of the write driver's two-high NMOS stack, in um
STACK_WIDTH = 1.0
STACK_LENGTH = 0.13

# Fraction of the supply at which each phase ends
HALF = 0.5
SETTLED = 0.95


@dataclass(frozen=True)
class Drive:
    """Pull-up current in A with its drain at VSS, at half the supply and at 5% below it."""

    full: float
    half: float
    near: float


def measure(corner: bench.Corner, folder: Path) -> Drive:
    """Operating points of one pull-up with its gate at VSS."""
    vdd = corner.vdd
    lines = ["Pull-up drive", *spice.model_lines(corner.process), f".temp {corner.temperature:g}", f"vdd vdd 0 {vdd:g}", "vg g 0 0"]
    for name, level in (("full", 0.0), ("half", HALF * vdd), ("near", SETTLED * vdd)):
        lines += [f"v{name} d{name} 0 {level:g}", f"x{name} d{name} g vdd vdd sg13_lv_pmos w={WIDTH:g}u l={LENGTH:g}u ng=1"]
    names = ("full", "half", "near")
    lines += [".control", "op", *(f"let {name} = i(v{name})" for name in names), f"print {' '.join(names)}", ".endc", ".end"]
    output = spice.run("\n".join(lines), folder, "pullup")
    currents = spice.values(output, list(names))
    return Drive(*(currents[name] for name in names))


def measure_stack(corner: bench.Corner, folder: Path) -> tuple[float, float]:
    """Current in A of the write driver's stack, both gates at the supply, with the drain at the supply and at half of it."""
    vdd = corner.vdd
    lines = ["Write stack drive", *spice.model_lines(corner.process), f".temp {corner.temperature:g}", f"vg g 0 {vdd:g}"]
    size = f"w={STACK_WIDTH:g}u l={STACK_LENGTH:g}u ng=1"
    for name, level in (("full", vdd), ("half", HALF * vdd)):
        lines += [f"v{name} d{name} 0 {level:g}", f"xe{name} d{name} g m{name} 0 sg13_lv_nmos {size}", f"xd{name} m{name} g 0 0 sg13_lv_nmos {size}"]
    lines += [".control", "op", "let full = -i(vfull)", "let half = -i(vhalf)", "print full half", ".endc", ".end"]
    output = spice.run("\n".join(lines), folder, "stack")
    currents = spice.values(output, ["full", "half"])
    return currents["full"], currents["half"]


def stack_estimate(full: float, half: float, vdd: float, load_ff: float) -> float:
    """Time in s for the stack to pull the line from the supply to half of it, at the mean of its two currents."""
    return load_ff * 1e-15 * HALF * vdd / ((full + half) / 2)


def estimate(drive: Drive, vdd: float, load_ff: float) -> tuple[float, float]:
    """Time in s to half the supply at the mean of the first two currents, then to 95% on the linear tail."""
    load = load_ff * 1e-15
    first = load * HALF * vdd / ((drive.full + drive.half) / 2)
    resistance = (1 - SETTLED) * vdd / drive.near
    second = resistance * load * math.log((1 - HALF) / (1 - SETTLED))
    return first, second


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_slow")
    parser.add_argument("--folder", type=Path, default=Path("build/precharge_estimate"))
    arguments = parser.parse_args(argv)
    try:
        corner = bench.read_corner(arguments.corner, bench.LIMITS)
        drive = measure(corner, arguments.folder)
        stack = measure_stack(corner, arguments.folder)
    except spice.SimulationError as error:
        print(f"precharge_estimate: FAIL: {error}", file=sys.stderr)
        return 1
    load = sum(LOAD_FF.values())
    first, second = estimate(drive, corner.vdd, load)
    print(f"precharge_estimate: {corner.name}: pull-up {drive.full * 1e6:.1f}, {drive.half * 1e6:.1f} and {drive.near * 1e6:.1f} uA")
    print(f"precharge_estimate: load {load:.1f} fF, to half the supply {first * 1e9:.3f} ns, then to 95% {second * 1e9:.3f} ns, "
          f"in all {(first + second) * 1e9:.3f} ns")
    print(f"precharge_estimate: write stack {stack[0] * 1e6:.1f} and {stack[1] * 1e6:.1f} uA, "
          f"to half the supply {stack_estimate(*stack, corner.vdd, load) * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
