"""Ranking of sizing moves for the zero state."""

from dataclasses import dataclass, replace

from capsa.cells.table import CELL_DEVICES, DEVICE_KIND, CellSizing
from capsa.sizing.cell import leakage
from capsa.sizing.devices import model_for

MINIMUM_WIDTH = 0.15
LONGEST = 10.0

# Steps of each move: length doubled, width cut to two thirds
LENGTHEN = 2.0
NARROW = 2.0 / 3.0

# Rank changes to 0.01 pA, then in the sizing table's device order. Moves
# that tie exactly can differ in their last bits from one machine to the next.
RESOLUTION = 1e-14


@dataclass(frozen=True)
class Move:
    device: str
    move: str
    width: float
    length: float
    leakage_change: float
    share: float
    on_current_change: float


def resized(sizing: CellSizing, device: str, width: float, length: float) -> CellSizing:
    devices = dict(sizing.devices)
    devices[device] = replace(devices[device], width=width, length=length)
    return replace(sizing, devices=devices)


def moves(sizing: CellSizing, models: dict, temperature: float) -> list[Move]:
    """Every lengthening and narrowing of one device, with its effect on the zero-state leakage."""
    base = leakage(sizing, models, temperature, "zero")
    result = []
    for device in CELL_DEVICES:
        size = sizing[device]
        model = model_for(models, DEVICE_KIND[device], temperature)
        candidates = [("lengthen", size.width, min(LONGEST, round(size.length * LENGTHEN, 3)))]
        if size.width > MINIMUM_WIDTH:
            candidates.append(("narrow", max(MINIMUM_WIDTH, round(size.width * NARROW, 3)), size.length))

        # Score each move by the leakage it saves and the drive it costs
        for name, width, length in candidates:
            if (width, length) == (size.width, size.length):
                continue
            changed = leakage(resized(sizing, device, width, length), models, temperature, "zero")
            drive = model.on_current(width, length) / model.on_current(size.width, size.length) - 1
            result.append(Move(device, name, width, length, changed - base, (changed - base) / base, drive))
    return result


def best_first(entries: list[Move]) -> list[Move]:
    """The move that saves most zero-state leakage first, ties in device order."""
    return sorted(entries, key=lambda entry: (round(entry.leakage_change / RESOLUTION), CELL_DEVICES.index(entry.device), entry.move))


def ranking(sizing: CellSizing, models: dict, temperature: float, move: str) -> list[Move]:
    """Moves of one kind, best first."""
    if move not in ("lengthen", "narrow"):
        raise ValueError(f"move {move!r} is neither lengthen nor narrow")
    return best_first([entry for entry in moves(sizing, models, temperature) if entry.move == move])
