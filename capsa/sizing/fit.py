"""Fit of the hand-sizing device models."""

import argparse
import math
import sys
from pathlib import Path

from capsa import spice
from capsa.sizing.devices import MODELS_PATH, PARAMETERS, THRESHOLD_CURRENT, DeviceModel, thermal_voltage
from capsa.tech import DEVICES

GENERATOR = "capsa.sizing.fit"

# Grid of sizes in um, fitted one device at each
WIDTHS = (0.15, 0.2, 0.3, 0.5, 1.0, 2.0)
LENGTHS = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0)

TEMPERATURES = (27.0, 85.0)
VDD = 1.2
PROCESS = "tt"

# Bias points as magnitudes of Vgs and Vds, source and bulk at the rail
POINTS = {
    "off": (0.0, VDD),
    "above_off": (0.1, VDD),
    "low_drain": (0.0, 0.05),
    "gate_on": (VDD, 0.0),
    "on_low": (0.6, VDD),
    "on_middle": (0.9, VDD),
    "on": (VDD, VDD),
    "linear": (VDD, 0.1),
}

# Terminal currents read at each point
QUANTITIES = ("channel", "gate", "bulk")

# Sign that turns ngspice's source current into a positive magnitude
SIGN = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TAG = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class FitError(RuntimeError):
    """DC points that the model laws can't be fitted to."""


def value_name(device: str, index: int, point: str, quantity: str) -> str:
    return f"{TAG[device]}_{index}_{point}_{quantity}"


def grid_sizes() -> list[tuple[float, float]]:
    """Every size of the grid, widths outermost."""
    return [(width, length) for width in WIDTHS for length in LENGTHS]


def dc_deck(temperature: float, sizes: list[tuple[float, float]]) -> str:
    """One instance of each device type at each size, stepped through every bias point."""
    lines = [f"DC points of the lv devices at {PROCESS}, {temperature:g} C", *spice.model_lines(PROCESS), f".temp {temperature:g}"]

    # Place each device behind its own current meters
    for device in DEVICES:
        tag = TAG[device]
        lines += [f"vd{tag} d{tag} 0 0", f"vg{tag} g{tag} 0 0"]
        for index, (width, length) in enumerate(sizes):
            node = f"{tag}_{index}"
            lines += [
                f"vmd_{node} d{tag} d_{node} 0",
                f"vmg_{node} g{tag} g_{node} 0",
                f"vms_{node} s_{node} 0 0",
                f"vmb_{node} b_{node} 0 0",
                f"x_{node} d_{node} g_{node} s_{node} b_{node} {device} w={width:g}u l={length:g}u",
            ]

    # Step the bias and print every terminal current
    lines += [".control", "set noaskquit"]
    for point, (vgs, vds) in POINTS.items():
        for device in DEVICES:
            tag, sign = TAG[device], SIGN[device]
            lines += [f"alter vd{tag} dc = {sign * vds:g}", f"alter vg{tag} dc = {sign * vgs:g}"]
        lines.append("op")
        for device in DEVICES:
            tag = TAG[device]
            for index in range(len(sizes)):
                for quantity, meter in zip(QUANTITIES, ("vms", "vmg", "vmb")):
                    name = value_name(device, index, point, quantity)
                    lines += [f"let {name} = i({meter}_{tag}_{index})", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def magnitudes(device: str, index: int, size: tuple[float, float], raw: dict) -> dict:
    """Positive currents of one device, by what each one is; a wrong sign is an error."""
    sign = SIGN[device]

    def read(point: str, quantity: str, direction: int) -> float:
        value = direction * sign * raw[value_name(device, index, point, quantity)]
        if value <= 0:
            raise FitError(f"{device} W={size[0]} L={size[1]}: {quantity} at {point} has the wrong sign ({value:g} A)")
        return value

    currents = {point: read(point, "channel", 1) for point in POINTS if point != "gate_on"}
    currents["gate"] = read("gate_on", "gate", 1)
    currents["overlap"] = read("off", "gate", -1)
    currents["junction"] = read("off", "bulk", 1)
    return currents


def measure(temperature: float, sizes: list[tuple[float, float]], folder: Path, name: str) -> dict:
    """Currents of both device types at each size, from one ngspice run."""
    output = spice.run(dc_deck(temperature, sizes), folder, name)
    wanted = [value_name(device, index, point, quantity) for device in DEVICES for index in range(len(sizes)) for point in POINTS for quantity in QUANTITIES]
    raw = spice.values(output, wanted)
    return {device: [magnitudes(device, index, size, raw) for index, size in enumerate(sizes)] for device in DEVICES}


def fit_size(width: float, length: float, temperature: float, currents: dict) -> dict:
    """Solve every law's parameters from the DC points of one device."""
    thermal = thermal_voltage(temperature)
    squares = width / length

    # Slope from the gate step, DIBL from the drain step, then the threshold
    off, above, low = currents["off"], currents["above_off"], currents["low_drain"]
    low_vds = POINTS["low_drain"][1]
    slope = POINTS["above_off"][0] / (thermal * math.log(above / off))
    barrier = math.log(off / (1 - math.exp(-VDD / thermal))) - math.log(low / (1 - math.exp(-low_vds / thermal)))
    dibl = barrier * slope * thermal / (VDD - low_vds)
    threshold = dibl * VDD - slope * thermal * (math.log(off / (THRESHOLD_CURRENT * squares)) - math.log(1 - math.exp(-VDD / thermal)))

    # Alpha-power law through three saturated points and one linear point
    saturation = currents["on"]
    alpha_threshold, alpha = solve_alpha(currents["on_low"] / saturation, currents["on_middle"] / saturation)
    ratio = currents["linear"] / saturation
    if not 0 < ratio < 1:
        raise FitError(f"W={width} L={length}: the linear point carries {ratio:.3f} of the saturation current")
    knee = POINTS["linear"][1] / (1 - math.sqrt(1 - ratio))

    return {
        "threshold": threshold,
        "slope": slope,
        "dibl": dibl,
        "gate": math.log(currents["gate"] / (width * length)),
        "overlap": math.log(currents["overlap"] / width),
        "junction": math.log(currents["junction"] / width),
        "saturation": math.log(saturation / squares),
        "alpha_threshold": alpha_threshold,
        "alpha": alpha,
        "saturation_voltage": knee,
    }


def solve_alpha(low: float, middle: float) -> tuple[float, float]:
    """Threshold and index of the alpha-power law from two current ratios to the full-on current."""
    gate_low, gate_middle = POINTS["on_low"][0], POINTS["on_middle"][0]

    def mismatch(threshold: float) -> float:
        span = VDD - threshold
        return math.log(low) * math.log((gate_middle - threshold) / span) - math.log(middle) * math.log((gate_low - threshold) / span)

    # Bisect between a threshold far below zero and the lowest gate voltage
    lower, upper = -2.0, gate_low - 1e-6
    if mismatch(lower) * mismatch(upper) > 0:
        raise FitError(f"no alpha-power threshold fits the ratios {low:.4f} and {middle:.4f}")
    for _ in range(200):
        centre = (lower + upper) / 2
        if mismatch(lower) * mismatch(centre) <= 0:
            upper = centre
        else:
            lower = centre
    threshold = (lower + upper) / 2
    alpha = math.log(middle) / math.log((gate_middle - threshold) / (VDD - threshold))
    return threshold, alpha


def fit(folder: Path) -> list[DeviceModel]:
    """Run the DC points at each temperature and fit a model of each device type."""
    models = []
    sizes = grid_sizes()
    for temperature in TEMPERATURES:
        print(f"fit: DC points at {PROCESS}, {temperature:g} C")
        measured = measure(temperature, sizes, folder, f"dc_{temperature:g}C")
        for device in DEVICES:
            fitted = [fit_size(width, length, temperature, currents) for (width, length), currents in zip(sizes, measured[device])]
            grids = {
                name: tuple(tuple(fitted[row * len(LENGTHS) + column][name] for column in range(len(LENGTHS))) for row in range(len(WIDTHS)))
                for name in PARAMETERS
            }
            models.append(DeviceModel(device=device, temperature=temperature, vdd=VDD, widths=WIDTHS, lengths=LENGTHS, grids=grids))
            print(f"fit: {device} at {temperature:g} C from {len(sizes)} sizes")
    return models


def number(value: float) -> str:
    return f"{value:.7g}"


def write_models(models: list[DeviceModel], path: Path) -> None:
    lines = [
        f"# Device models of the hand sizing, generated by {GENERATOR}; do not edit.",
        f"# Fitted from ngspice DC points of the kit's lv models at {PROCESS}, vdd {VDD:g} V.",
        "# Each grid has one row per width and one column per length.",
    ]
    for model in models:
        lines += [
            "",
            "[[model]]",
            f'device = "{model.device}"',
            f"temperature = {number(model.temperature)}",
            f"vdd = {number(model.vdd)}",
            f"widths = [{', '.join(number(w) for w in model.widths)}]",
            f"lengths = [{', '.join(number(l) for l in model.lengths)}]",
        ]
        for name, meaning in PARAMETERS.items():
            lines.append(f"# {meaning}")
            lines.append(f"{name} = [")
            lines += [f"  [{', '.join(number(value) for value in row)}]," for row in model.grids[name]]
            lines.append("]")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Fit the hand-sizing device models")
    parser.add_argument("--out", type=Path, default=MODELS_PATH)
    parser.add_argument("--folder", type=Path, default=Path("build/sizing/fit"))
    arguments = parser.parse_args(argv)
    try:
        models = fit(arguments.folder)
    except (spice.SimulationError, FitError) as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1
    write_models(models, arguments.out)
    print(f"fit: wrote {len(models)} models to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
