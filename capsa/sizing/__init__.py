"""Hand sizing of the bit cells."""

from capsa.sizing.table import CellSizing, DeviceSize, SizingError, load_table, TABLE_PATH
from capsa.sizing.devices import DeviceModel, ModelError, load_models, MODELS_PATH
from capsa.sizing.cell import leakage

__all__ = [
    "CellSizing",
    "DeviceSize",
    "SizingError",
    "load_table",
    "TABLE_PATH",
    "DeviceModel",
    "ModelError",
    "load_models",
    "MODELS_PATH",
    "leakage",
]
