"""Shared helpers of the Capsa tests."""

import importlib.util
import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Import capsa from this checkout
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from capsa.cells.table import TABLE_PATH  # noqa: E402
from capsa.tech import nm  # noqa: E402


@pytest.fixture(scope="session")
def frame():
    """The column frame of the asymmetric core, under which the periphery is drawn."""
    from capsa.cells.bitcell import BitcellCore
    from capsa.cells.column import ColumnFrame
    from capsa.cells.table import load_table

    return ColumnFrame(BitcellCore(load_table()["bitcell_asym"]))


def load_script(name: str):
    """Import a file of the scripts folder as a module."""
    path = REPO / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_netlists(folder: Path) -> Path:
    """A netlist folder holding the committed schematic view of bitcell_asym, as signoff's extraction folder would."""
    netlists = folder / "netlists"
    netlists.mkdir()
    shutil.copy(REPO / "views" / "bitcell_asym.spice", netlists / "bitcell_asym.spice")
    return netlists


def edited_table(folder: Path, cell: str, device: str, key: str, value: str) -> Path:
    """Copy the committed sizing table into folder with one entry changed."""
    lines = TABLE_PATH.read_text().splitlines()
    section = None
    changed = 0

    # Replace the one line of key under [cell.device]
    for index, line in enumerate(lines):
        if line.startswith("["):
            section = line.strip()
        elif section == f"[{cell}.{device}]" and line.split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            changed += 1
    assert changed == 1, f"the committed table has no single {key} under [{cell}.{device}]"

    path = folder / "table.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_subckt(text: str) -> tuple[list[str], dict]:
    """Ports and devices of the one subcircuit in a SPICE text.

    Each device maps to its nodes, its model and its name=value parameters.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header = lines[0].split()
    assert header[0] == ".subckt", f"first line is not a .subckt: {lines[0]}"
    assert lines[-1].split()[0] == ".ends", f"last line is not .ends: {lines[-1]}"

    # Split each device line into nodes, model and parameters
    devices = {}
    for line in lines[1:-1]:
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[fields[0]] = {"nodes": words[:-1], "model": words[-1], "parameters": parameters}
    return header[2:], devices


def spice_nm(value: str) -> int:
    """A SPICE length in micrometres, such as 0.15u, in nanometres."""
    assert value.endswith("u"), f"{value} is not in micrometres"
    return nm(float(value[:-1]))


def has_m_parameter(text: str) -> bool:
    """True when any non-comment line sets m=."""
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    return any(re.search(r"(^|\s)m\s*=", line, re.IGNORECASE) for line in lines)


def covers(region: kdb.Region, point: kdb.Point) -> bool:
    """True when the point lies on a polygon of the region, edges included."""
    return any(polygon.inside(point) for polygon in region.each())


def printed_figures(output: str) -> dict:
    """Each name that an ngspice run printed once as a number, with the whole output under "output"."""
    from capsa import spice

    figures = {}
    for name, texts in spice.printed(output).items():
        if len(texts) != 1:
            continue
        try:
            figures[name] = float(texts[0])
        except ValueError:
            continue
    return figures | {"output": output}
