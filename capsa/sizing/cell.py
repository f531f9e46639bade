"""Hand estimate of bit-cell leakage."""

from dataclasses import dataclass

from capsa.cells.table import CELL_DEVICES, CONNECTIONS, DEVICE_KIND, CellSizing, DeviceSize
from capsa.sizing.devices import model_for

# Stored nodes of each state, as rail levels
STATES = {
    "zero": {"Q": 0, "QB": 1},
    "one": {"Q": 1, "QB": 0},
}

# Standby bias of the locked rows, and the separate figure with BL low
BIASES = {
    "standby": {"BL": 1, "BLB": 1, "WL": 0, "VDD": 1, "VSS": 0},
    "bl_low": {"BL": 0, "BLB": 1, "WL": 0, "VDD": 1, "VSS": 0},
}

MECHANISMS = ("channel", "gate", "overlap", "junction")


class StateError(ValueError):
    """A state and bias under which the cell is not holding."""


@dataclass(frozen=True)
class LeakagePath:
    """One leakage path of one device."""

    device: str
    mechanism: str
    current: float


def levels(state: str, bias: str) -> dict:
    if state not in STATES:
        raise StateError(f"state {state!r} is not one of {', '.join(STATES)}")
    if bias not in BIASES:
        raise StateError(f"bias {bias!r} is not one of {', '.join(BIASES)}")
    return {**BIASES[bias], **STATES[state]}


def device_paths(name: str, sizing: CellSizing, model, nodes: dict) -> list[LeakagePath]:
    """Leakage paths of one device with every node at a rail."""
    drain, gate, source, _ = (nodes[terminal] for terminal in CONNECTIONS[name])
    width, length = sizing[name].width, sizing[name].length
    nmos = DEVICE_KIND[name] == "sg13_lv_nmos"

    # An NMOS is on with its gate high and a PMOS with its gate low
    on = gate == 1 if nmos else gate == 0
    rail = 0 if nmos else 1
    paths = []

    # Subthreshold channel of an off device with vdd across it
    if not on and drain != source:
        paths.append(LeakagePath(name, "channel", model.off_current(width, length)))

    # Tunnelling from the gate into an inverted channel
    if on and drain == source == rail:
        paths.append(LeakagePath(name, "gate", model.gate_current(width, length)))
    if on and drain != source:
        raise StateError(f"{name} is on with vdd across it, so the cell is not holding")

    # Tunnelling between the gate and each diffusion vdd away from it
    if not on:
        for terminal in (drain, source):
            if terminal != gate:
                paths.append(LeakagePath(name, "overlap", model.overlap_current(width, length)))

    # Reverse leakage of each diffusion vdd away from the bulk, which sits at the rail
    for terminal in (drain, source):
        if terminal != rail:
            paths.append(LeakagePath(name, "junction", model.junction_current(width, length)))
    return paths


def leakage_paths(sizing: CellSizing, models: dict, temperature: float, state: str, bias: str = "standby") -> list[LeakagePath]:
    """Every leakage path of a 6T cell in one state."""
    nodes = levels(state, bias)
    paths = []
    for name in CELL_DEVICES:
        model = model_for(models, DEVICE_KIND[name], temperature)
        paths += device_paths(name, sizing, model, nodes)
    return paths


def leakage(sizing: CellSizing, models: dict, temperature: float, state: str, bias: str = "standby") -> float:
    """Leakage power over vdd of a 6T cell in one state, A."""

    # Every path runs from a node at vdd to one at ground, so the power over vdd is their sum
    return sum(path.current for path in leakage_paths(sizing, models, temperature, state, bias))


def peer_sizing() -> CellSizing:
    """Symmetric peer at the sizes of the kit's own bit cell, as the leakage bench draws it."""
    sizes = {"PUL": (0.15, 0.13), "PUR": (0.15, 0.13), "PDL": (0.3, 0.13), "PDR": (0.3, 0.13), "PGL": (0.3, 0.13), "PGR": (0.3, 0.13)}
    devices = {name: DeviceSize(DEVICE_KIND[name], width, length) for name, (width, length) in sizes.items()}
    return CellSizing(cell="kit_size_peer", status="peer", reason="the kit's own bit cell, simulated as a peer only", devices=devices)
