"""Build the views of a signed-off cell."""

import argparse
import sys
from pathlib import Path

from capsa.cells.array import BitcellArray
from capsa.cells.bitcell import Bitcell, BitcellCore, BitcellStrap
from capsa.cells.column import ColumnFrame
from capsa.cells.column_pair import ColumnPair
from capsa.cells.dummy_column import DummyColumn
from capsa.cells.flip_flop import FlipFlop
from capsa.cells.precharge import Precharge
from capsa.cells.row_decoder import RowDecoder
from capsa.cells.samples import DecapSample, GuardRingSample, MatchedPairSample, mos_array_sample, tap_strap_sample
from capsa.cells.sense_amp import SenseAmp
from capsa.cells.sram16 import Tile
from capsa.cells.table import load_table
from capsa.cells.write_driver import WriteDriver

GENERATOR = "capsa.build"

CELLS = (
    "bitcell_sym",
    "bitcell_asym",
    "bitcell_asym_zero",
    "bitcell_asym_one",
    "array16",
    "array_dummy",
    "sample_mos_array",
    "sample_tap_strap",
    "sample_guard_ring",
    "sample_matched_pair",
    "sample_decap_array",
    "flip_flop",
    "precharge",
    "write_driver",
    "sample_column_pair",
    "sense_amp",
    "row_decoder",
    "dummy_column",
)

# Floor-plan trials, which are built and checked outside CI and not signed off
TRIALS = ("sram16_trial", "sram16_slice_trial")


def make_cell(name: str):
    if name not in CELLS + TRIALS:
        raise SystemExit(f"capsa.build: no generator for cell {name!r}; cells are {', '.join(CELLS + TRIALS)}")
    table = load_table()

    # Tile floor plan with the built cells and empty slots
    if name == "sram16_trial":
        return Tile(name, BitcellCore(table["bitcell_asym"]))
    if name == "sram16_slice_trial":
        return Tile(name, BitcellCore(table["bitcell_asym"]), data_columns=2)

    # Array of the tile: 16 rows of 16 data columns and the dummy column
    array = BitcellArray("array16", BitcellCore(table["bitcell_asym"]), rows=16, columns=17)
    if name == "array16":
        return array

    # Cores of the dummy column: the reference column wired to a zero, the timing column to a one
    if name == "array_dummy":
        return BitcellArray("array_dummy", BitcellCore(table["bitcell_asym"]), rows=16, columns=2, wired=("zero", "one"))

    # Samples of the primitives, sized as the tile uses them
    if name == "sample_mos_array":
        return mos_array_sample()
    if name == "sample_tap_strap":
        return tap_strap_sample(BitcellStrap(BitcellCore(table["bitcell_asym"])).ties()["substrate"])
    if name == "sample_guard_ring":
        return GuardRingSample()
    if name == "sample_matched_pair":
        return MatchedPairSample()
    if name == "sample_decap_array":
        return DecapSample()

    # Periphery under each column of the asymmetric cores
    frame = ColumnFrame(BitcellCore(table["bitcell_asym"]))
    if name == "flip_flop":
        return FlipFlop(frame)
    if name == "precharge":
        return Precharge(frame)
    if name == "write_driver":
        return WriteDriver(frame)
    if name == "sense_amp":
        return SenseAmp(frame)

    # Row decoder beside the array
    if name == "row_decoder":
        return RowDecoder(frame, array)
    if name == "sample_column_pair":
        return ColumnPair("sample_column_pair", BitcellCore(table["bitcell_asym"]))

    # Dummy column's periphery, drawn to its slot of the tile
    if name == "dummy_column":
        return dummy_column(Tile("sram16", BitcellCore(table["bitcell_asym"])))

    # Dummy cells of the asymmetric core, wired to hold a zero or a one
    if name in ("bitcell_asym_zero", "bitcell_asym_one"):
        return Bitcell(table["bitcell_asym"], wired=name.rsplit("_", 1)[1])
    return Bitcell(table[name])


def dummy_column(tile: Tile) -> DummyColumn:
    """The dummy column's periphery at its slot's height, its D and DB lines at the slot's pins."""
    slot = next(slot for slot in tile.slots() if slot.name == "dummy_column")
    heights = {name: tuple(pin.box.center().y for pin in slot.pins if pin.name == name) for name in ("D", "DB")}
    return DummyColumn(tile.frame, slot.box.height(), heights["D"], heights["DB"])


def build(name: str, out: Path) -> None:
    write_views(make_cell(name), out)


def write_views(cell, out: Path) -> None:
    """Write the per-cell GDS files, their list, and the SPICE and LEF views of one cell."""
    name = cell.name

    # Write each drawn cell alone
    parts = []
    for part in cell.parts():
        path = out / "gds" / "cells" / f"{part.name}.gds"
        part.draw().write_gds(path)
        parts.append(path)
    drawing = cell.draw()
    top = out / "gds" / "cells" / f"{name}.gds"
    drawing.write_gds(top)
    parts.append(top)
    (out / "gds" / f"{name}.parts").write_text("".join(f"{path}\n" for path in parts))
    print(f"capsa.build: {name}: {len(parts)} cell files")

    # Write the schematic
    spice = out / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(cell.spice())
    print(f"capsa.build: {name}: {spice}")

    # Write the abstract of a cell; an array is placed only inside the tile and has none
    if isinstance(cell, BitcellArray):
        return
    lef = out / "lef" / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(drawing.lef(GENERATOR))
    print(f"capsa.build: {name}: {lef}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    build(arguments.cell, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
