"""Primitive samples: ports, origin and SPICE views."""

import pytest

from conftest import has_m_parameter
from capsa.build import make_cell
from capsa.cells.samples import TiedDevice
from capsa.primitives import MosArray, TapStrap
from capsa.tech import RuleError

# Each sample with its port order
SAMPLES = {
    "sample_mos_array": ["D", "G", "S", "B"],
    "sample_tap_strap": ["D", "G", "S", "VSS"],
    "sample_guard_ring": ["DA", "GA", "DB", "GB", "S", "VSS"],
    "sample_matched_pair": ["DA", "GA", "DB", "GB", "S", "B"],
    "sample_decap_array": ["VDD", "VSS"],
}


def top_subckt(text: str, name: str) -> list[str]:
    """Ports of the named subcircuit in a SPICE text that may hold several."""
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


@pytest.mark.parametrize("name, ports", SAMPLES.items())
def test_sample_labels_every_port_and_starts_at_the_origin(name, ports):
    print(f"samples: drawing {name}")
    cell = make_cell(name)
    drawing = cell.draw()
    assert drawing.bbox().p1.x == 0 and drawing.bbox().p1.y == 0
    assert sorted({port.name for port in drawing.ports}) == sorted(ports)

    # Find a text of each port on its pin layer
    texts = set()
    for layer in ("Metal1", "Metal2"):
        for shape in drawing.cell.shapes(drawing.layer_index(f"{layer}.text")).each():
            texts.add(shape.text.string)
    assert texts == set(ports)


@pytest.mark.parametrize("name, ports", SAMPLES.items())
def test_sample_spice_view_keeps_the_port_order(name, ports):
    text = make_cell(name).spice()
    assert top_subckt(text, name) == ports
    assert not has_m_parameter(text)


def test_tied_device_refuses_more_fingers_or_the_wrong_tie():
    pmos = MosArray("sg13_lv_pmos", 0.5, 0.13)
    with pytest.raises(RuleError, match="fingers"):
        TiedDevice("tied", MosArray("sg13_lv_pmos", 0.5, 0.13, 2), TapStrap("well", 1.0))
    with pytest.raises(RuleError, match="substrate tie"):
        TiedDevice("tied", pmos, TapStrap("substrate", 1.0))
    with pytest.raises(RuleError, match="well tie"):
        TiedDevice("tied", MosArray("sg13_lv_nmos", 0.5, 0.13), TapStrap("well", 1.0))
