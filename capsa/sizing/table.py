"""Sizing table reader.

The table names each bit cell and gives every one of its six devices a kit
device, a width and a length. A missing file, a garbled file, a missing device
or a value of the wrong type is an error, never a default.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from capsa.tech import DEVICES

TABLE_PATH = Path(__file__).with_name("table.toml")

CELL_DEVICES = ("PUL", "PUR", "PDL", "PDR", "PGL", "PGR")

# Device type of each position in the 6T cell
DEVICE_KIND = {
    "PUL": "sg13_lv_pmos",
    "PUR": "sg13_lv_pmos",
    "PDL": "sg13_lv_nmos",
    "PDR": "sg13_lv_nmos",
    "PGL": "sg13_lv_nmos",
    "PGR": "sg13_lv_nmos",
}

STATUSES = ("provisional", "final", "frozen")


class SizingError(ValueError):
    """A sizing table that can't be read or is incomplete."""


@dataclass(frozen=True)
class DeviceSize:
    device: str
    width: float
    length: float


@dataclass(frozen=True)
class CellSizing:
    cell: str
    status: str
    reason: str
    devices: dict

    def __getitem__(self, name: str) -> DeviceSize:
        return self.devices[name]


def load_table(path: Path = TABLE_PATH) -> dict:
    """Read the sizing table into a CellSizing per cell."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing table {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing table {path} can't be read: {error}") from error
    if not data:
        raise SizingError(f"sizing table {path} names no cell")
    return {cell: read_cell(path, cell, entry) for cell, entry in data.items()}


def read_cell(path: Path, cell: str, entry) -> CellSizing:
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: [{cell}] is not a table")
    status = entry.get("status")
    if status not in STATUSES:
        raise SizingError(f"{path}: [{cell}] status must be one of {', '.join(STATUSES)}, not {status!r}")
    reason = entry.get("reason")
    if not isinstance(reason, str) or not reason:
        raise SizingError(f"{path}: [{cell}] needs a reason for its sizes")
    unknown = set(entry) - set(CELL_DEVICES) - {"status", "reason"}
    if unknown:
        raise SizingError(f"{path}: [{cell}] has unknown keys {', '.join(sorted(unknown))}")
    devices = {}
    for name in CELL_DEVICES:
        if name not in entry:
            raise SizingError(f"{path}: [{cell}] has no entry for {name}")
        devices[name] = read_device(path, cell, name, entry[name])
    return CellSizing(cell=cell, status=status, reason=reason, devices=devices)


def read_device(path: Path, cell: str, name: str, entry) -> DeviceSize:
    where = f"{path}: [{cell}.{name}]"
    if not isinstance(entry, dict) or set(entry) != {"device", "w", "l"}:
        raise SizingError(f"{where} needs exactly device, w and l")
    device, width, length = entry["device"], entry["w"], entry["l"]
    if device not in DEVICES:
        raise SizingError(f"{where} device {device!r} is not one of {', '.join(DEVICES)}")
    if device != DEVICE_KIND[name]:
        raise SizingError(f"{where} must be a {DEVICE_KIND[name]}, not {device}")
    for key, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{where} {key} must be a positive number of um, not {value!r}")
    return DeviceSize(device=device, width=float(width), length=float(length))
