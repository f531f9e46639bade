"""Hand sizing of the bit cells."""

from capsa.sizing.cell import leakage
from capsa.sizing.devices import DeviceModel, ModelError, load_models, MODELS_PATH

__all__ = [
    "DeviceModel",
    "ModelError",
    "load_models",
    "MODELS_PATH",
    "leakage",
]
