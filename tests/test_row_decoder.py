"""Row decoder: plan, decode logic and views."""

import dataclasses
import inspect
import shutil
import subprocess
import sys

import pytest

from conftest import REPO, has_m_parameter, read_subckt
from capsa.build import make_cell
from capsa.cells.row_decoder import BITS, KINDS, ROWS, RowDecoder, address_net
from capsa.tech import RuleError

FAULTS = REPO / "tests" / "faults"


@pytest.fixture(scope="module")
def decoder():
    return make_cell("row_decoder")


@pytest.fixture(scope="module")
def drawing(decoder):
    return decoder.draw()


def evaluate(decoder: RowDecoder, address: int, enable: bool = True) -> list[int]:
    """Word lines high for one address held in the registers' masters, from the strips' logic."""
    levels = {"WLEN": enable, "CLK": True}
    for bit in range(BITS):
        levels[f"A{bit}"] = bool(address >> bit & 1)
    for strip in decoder.strips():
        inputs = [levels[net] for net in strip.inputs]
        levels[strip.output] = not inputs[0] if strip.kind == "inverter" else all(inputs)
    return [row for row in range(ROWS) if levels[f"WL[{row}]"]]


def test_every_address_raises_its_own_row_only(decoder):
    for address in range(ROWS):
        print(f"row_decoder: address {address} raises {evaluate(decoder, address)}")
        assert evaluate(decoder, address) == [address]


def test_no_row_rises_without_the_enable(decoder):
    assert all(evaluate(decoder, address, enable=False) == [] for address in range(ROWS))


def test_address_nets_name_the_register_outputs():
    assert (address_net(2, 1), address_net(2, 0)) == ("A2", "A2B")


def test_every_row_driver_takes_the_enable_next_to_its_output(decoder):
    for strip in decoder.row_strips():
        assert strip.kind == "nand3" and strip.inputs[0] == "EN"
    enable = next(strip for strip in decoder.strips() if strip.output == "EN")
    assert set(enable.inputs) == {"CLK", "WLEN"}


def test_word_lines_leave_at_the_array_rows(decoder, drawing):
    ports = {port.name: port for port in drawing.ports}
    array = decoder.array.draw()
    array_ports = {port.name: port.box for port in array.ports}
    origin = decoder.plan()["origin"]
    for row in range(ROWS):
        port = ports[f"WL[{row}]"]
        assert port.layer == "Metal3" and port.box.right == decoder.width
        assert port.box.center().y == origin + array_ports[f"WL[{row}]"].center().y
        assert port.box.height() == array_ports[f"WL[{row}]"].height()


def test_cell_box_and_port_order(decoder, drawing):
    box = drawing.bbox()
    print(f"row_decoder: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, decoder.width, decoder.height)
    assert decoder.height == decoder.plan()["origin"] + decoder.array.top
    names = [port.name for port in drawing.ports]
    assert sorted(set(names)) == sorted(decoder.ports)


def test_inputs_enter_at_the_bottom_edge(decoder, drawing):
    ports = {port.name: port for port in drawing.ports}
    for name in [f"ADDR[{bit}]" for bit in range(BITS)] + ["WLEN"]:
        assert ports[name].box.bottom == 0, name
    assert ports["CLK"].box.top <= decoder.register.clock_band
    assert ports["CLK"].box.left == 0 and ports["CLK"].box.right > decoder.track_x("CLK")


def test_row_strips_fit_their_slots_and_exits_do_not_overlap(decoder):
    for strip in decoder.row_strips():
        assert decoder.active_length(strip) + decoder.rule("Act.b") <= decoder.row_slot

    # Each word line's Metal2 runs between its driver's output row and its word line
    spans = []
    for row, strip in enumerate(decoder.row_strips()):
        out = decoder.position_y(strip, strip.positions - 1)
        spans.append(sorted((out, decoder.wordline_y(row))))
    spans.sort()
    space = decoder.rule("M2.b") + decoder.rule("M2.a") + decoder.rule("V2.a")
    assert all(upper[0] - lower[1] >= space for lower, upper in zip(spans, spans[1:]))


def test_tracks_are_a_metal2_pitch_apart(decoder):
    xs = sorted(decoder.track_x(net) for net in decoder.consumers())
    assert len(xs) == len(set(xs))
    assert min(right - left for left, right in zip(xs, xs[1:])) >= decoder.rule("M2.a") + decoder.rule("M2.b")


def test_spice_view(decoder):
    text = decoder.spice()
    register, top = text.split(f".ends {decoder.register.name}")
    ports, devices = read_subckt(top)
    assert ports == decoder.ports
    for bit in range(BITS):
        assert devices[f"XREGISTER{bit}"]["nodes"] == [f"ADDR[{bit}]", "CLK", f"REGISTER{bit}_Q", f"REGISTER{bit}_QB", f"A{bit}", "VDD", "VSS"]
    assert register.split(".subckt ")[1].split()[:8] == [decoder.register.name, "D", "CLK", "Q", "QB", "Y", "VDD", "VSS"]

    # Check each finger's nets and width against its strip
    for strip in decoder.strips():
        for prefix, device in (("N", "sg13_lv_nmos"), ("P", "sg13_lv_pmos")):
            nets = KINDS[strip.kind]["nmos" if prefix == "N" else "pmos"]
            for finger in range(strip.fingers):
                entry = devices[f"X{strip.name.upper()}_{prefix}{finger}"]
                assert entry["nodes"][:3] == [strip.net(nets[2 * finger + step]) for step in range(3)]
                assert entry["parameters"]["w"] == f"{strip.width(device, finger):g}u"
    assert not has_m_parameter(text)


def test_row_nand_is_narrower_than_its_inverter(decoder):
    row = decoder.row_strips()[0]
    assert row.width("sg13_lv_pmos", 0) < row.width("sg13_lv_pmos", 3)
    assert row.split == 6


def test_narrow_devices_fail(decoder):
    with pytest.raises(RuleError, match="at least as wide as a contact pad"):
        dataclasses.replace(decoder, complement_widths=(0.2, 1.0))


def test_array_of_another_height_fails(decoder):
    array = dataclasses.replace(decoder.array, rows=8)
    with pytest.raises(RuleError, match="drives 16 rows with a strap every 2"):
        dataclasses.replace(decoder, array=array)


@pytest.mark.parametrize("patch, wrong", [("wordlines_swapped", {5: [6], 6: [5]}), ("predecoder_miswired", {5: [5, 9], 9: []})])
def test_fault_patch_decodes_as_it_says(tmp_path, patch, wrong):
    print(f"row_decoder: applying {patch}.patch to a copy")
    shutil.copytree(REPO / "capsa", tmp_path / "capsa", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{patch}.patch")], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Decode every address with the copy's generator
    code = (
        "from capsa.build import make_cell\n"
        "from capsa.cells.row_decoder import BITS, ROWS, RowDecoder\n"
        f"{inspect.getsource(evaluate)}\n"
        "decoder = make_cell('row_decoder')\n"
        "print(';'.join(','.join(map(str, evaluate(decoder, address))) for address in range(16)))\n"
    )
    result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    decoded = [[int(row) for row in field.split(",") if row] for field in result.stdout.strip().split(";")]
    for address in range(ROWS):
        assert decoded[address] == wrong.get(address, [address]), address
