"""Device models of the hand sizing."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from capsa.tech import DEVICES

MODELS_PATH = Path(__file__).with_name("models.toml")

# Boltzmann constant over the electron charge, V/K
THERMAL = 8.617333e-5

# Current per square at the constant-current threshold, A
THRESHOLD_CURRENT = 1e-7

# Parameters held on the grid of each model, with what each one is
PARAMETERS = {
    "threshold": "constant-current threshold at Vds = 0, V",
    "slope": "subthreshold slope factor n",
    "dibl": "drain-induced barrier lowering, V per V of Vds",
    "gate": "ln of the gate tunnelling current per um2 of an on device, A",
    "overlap": "ln of the gate-to-diffusion tunnelling current per um of width of an off device, A",
    "junction": "ln of the reverse leakage per um of width of one diffusion at the kit's default area, A",
    "saturation": "ln of the saturation current at Vgs = Vds = vdd per square, A",
    "alpha_threshold": "threshold of the alpha-power law, V",
    "alpha": "velocity-saturation index of the alpha-power law",
    "saturation_voltage": "drain saturation voltage at Vgs = vdd, V",
}


# Keys of a [[model]] besides its grids
HEADER = ("device", "temperature", "vdd", "widths", "lengths")


class ModelError(ValueError):
    """A models file that can't be read, or a size outside its grid."""


def thermal_voltage(temperature: float) -> float:
    return THERMAL * (temperature + 273.15)


@dataclass(frozen=True)
class DeviceModel:
    """Subthreshold and alpha-power laws of one device type at one temperature."""

    device: str
    temperature: float
    vdd: float
    widths: tuple
    lengths: tuple
    grids: dict

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ModelError(f"device {self.device!r} is not one of {', '.join(DEVICES)}")
        for name, values in (("widths", self.widths), ("lengths", self.lengths)):
            if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
                raise ModelError(f"{self.device} at {self.temperature} C: {name} must rise from a positive value")
        if set(self.grids) != set(PARAMETERS):
            missing = sorted(set(PARAMETERS) - set(self.grids))
            unknown = sorted(set(self.grids) - set(PARAMETERS))
            raise ModelError(f"{self.device} at {self.temperature} C: missing {missing}, unknown {unknown}")
        for name, grid in self.grids.items():
            if len(grid) != len(self.widths) or any(len(row) != len(self.lengths) for row in grid):
                raise ModelError(f"{self.device} at {self.temperature} C: {name} is not {len(self.widths)} by {len(self.lengths)}")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for row in grid for value in row):
                raise ModelError(f"{self.device} at {self.temperature} C: {name} holds a value that is not a finite number")

    @property
    def thermal_voltage(self) -> float:
        return thermal_voltage(self.temperature)

    def parameters(self, width: float, length: float) -> dict:
        """Every parameter at one size, interpolated from the grid."""
        for name, value, axis in (("width", width, self.widths), ("length", length, self.lengths)):
            if not axis[0] <= value <= axis[-1]:
                raise ModelError(f"{name} = {value} um is outside the fitted {axis[0]} to {axis[-1]} um of {self.device}")
        row, across = locate(self.widths, width)
        column, along = locate(self.lengths, length)

        # Blend the four corners around the size
        result = {}
        for name, grid in self.grids.items():
            low = (1 - along) * grid[row][column] + along * grid[row][column + 1]
            high = (1 - along) * grid[row + 1][column] + along * grid[row + 1][column + 1]
            result[name] = (1 - across) * low + across * high
        return result

    # Subthreshold law with DIBL

    def subthreshold_current(self, width: float, length: float, vgs: float, vds: float) -> float:
        """Channel current below threshold, magnitudes of Vgs and Vds."""
        values = self.parameters(width, length)
        thermal = self.thermal_voltage
        exponent = (vgs - values["threshold"] + values["dibl"] * vds) / (values["slope"] * thermal)
        return THRESHOLD_CURRENT * width / length * math.exp(exponent) * (1 - math.exp(-vds / thermal))

    def off_current(self, width: float, length: float) -> float:
        """Channel current at Vgs = 0 with vdd across the device."""
        return self.subthreshold_current(width, length, 0.0, self.vdd)

    # Alpha-power law

    def alpha_power_current(self, width: float, length: float, vgs: float, vds: float) -> float:
        """Drain current above threshold, magnitudes of Vgs and Vds."""
        values = self.parameters(width, length)
        overdrive = (vgs - values["alpha_threshold"]) / (self.vdd - values["alpha_threshold"])
        if overdrive <= 0:
            return 0.0
        saturation = math.exp(values["saturation"]) * width / length * overdrive ** values["alpha"]
        knee = values["saturation_voltage"] * overdrive ** (values["alpha"] / 2)
        if vds >= knee:
            return saturation
        return saturation * (2 - vds / knee) * (vds / knee)

    def on_current(self, width: float, length: float) -> float:
        """Drain current at Vgs = Vds = vdd."""
        return self.alpha_power_current(width, length, self.vdd, self.vdd)

    # Tunnelling and junction leakage at vdd

    def gate_current(self, width: float, length: float) -> float:
        """Gate tunnelling of an on device whose channel sits at the other rail."""
        return math.exp(self.parameters(width, length)["gate"]) * width * length

    def overlap_current(self, width: float, length: float) -> float:
        """Tunnelling between the gate and one diffusion of an off device, vdd apart."""
        return math.exp(self.parameters(width, length)["overlap"]) * width

    def junction_current(self, width: float, length: float) -> float:
        """Reverse leakage of one diffusion held vdd from the bulk."""
        return math.exp(self.parameters(width, length)["junction"]) * width


def locate(axis: tuple, value: float) -> tuple[int, float]:
    """Index of the interval holding value and the fraction across it, in ln of the axis."""
    index = 0
    while index < len(axis) - 2 and value > axis[index + 1]:
        index += 1
    low, high = math.log(axis[index]), math.log(axis[index + 1])
    return index, (math.log(value) - low) / (high - low)


def load_models(path: Path = MODELS_PATH) -> dict:
    """Read the fitted models, keyed by device and temperature."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"models file {path} is missing; run python -m capsa.sizing.fit")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"models file {path} can't be read: {error}") from error
    entries = data.get("model")
    if not isinstance(entries, list) or not entries:
        raise ModelError(f"models file {path} holds no [[model]]")
    models = {}
    for entry in entries:
        unknown = sorted(set(entry) - set(HEADER) - set(PARAMETERS)) if isinstance(entry, dict) else []
        if unknown:
            raise ModelError(f"models file {path}: a [[model]] has unknown keys {', '.join(unknown)}")
        try:
            model = DeviceModel(
                device=entry["device"],
                temperature=float(entry["temperature"]),
                vdd=float(entry["vdd"]),
                widths=tuple(entry["widths"]),
                lengths=tuple(entry["lengths"]),
                grids={name: tuple(tuple(row) for row in entry[name]) for name in entry if name in PARAMETERS},
            )
        except (KeyError, TypeError) as error:
            raise ModelError(f"models file {path}: a [[model]] lacks or garbles {error}") from error
        key = (model.device, model.temperature)
        if key in models:
            raise ModelError(f"models file {path} holds {model.device} at {model.temperature} C twice")
        models[key] = model
    return models


def model_for(models: dict, device: str, temperature: float) -> DeviceModel:
    if (device, float(temperature)) not in models:
        known = sorted({t for _, t in models})
        raise ModelError(f"no model of {device} at {temperature} C; the fitted temperatures are {known}")
    return models[(device, float(temperature))]
