"""Write the read benches of the trial tile and the slice.

    python scripts/tile_read_deck.py [--check]

Writes benches/tile_read.sp for the sram16_trial cell of capsa.build and
benches/slice_read.sp for sram16_slice_trial. With --check it writes nothing
and fails when a committed deck differs.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

sys.path.insert(0, str(REPO / "scripts"))

from array_read_deck import worst  # noqa: E402
from capsa.build import make_cell  # noqa: E402


@dataclass(frozen=True)
class Trial:
    """A trial cell, the data columns under its periphery, its deck and the bench's name."""

    name: str
    cell: str
    data_columns: int
    deck: Path
    bench: str


# Whole tile, and the slice with periphery under columns 0 and 1 only
TILE = Trial("tile", "sram16_trial", 16, REPO / "benches" / "tile_read.sp", "tileread")
SLICE = Trial("slice", "sram16_slice_trial", 2, REPO / "benches" / "slice_read.sp", "sliceread")
TRIALS = (TILE, SLICE)

# Dummy column's reference and timing columns, the array's last two in both
# trials, and the rows read in turn
DUMMY_COLUMN = 16
TIMING_COLUMN = 17
READ_ROWS = (0, 15)

# Times in ns: first rising clock edge, clock low between the reads, edges,
# the precharge release before each rising edge, and the address change after
# it. LOW is the CLK-low phase of the cycle budget at ss_slow.
FIRST_EDGE = 0.3
LOW = 1.5
EDGE = 0.05
RELEASE = 0.1
ADDRESS_DELAY = 0.1

# Sense timing in ns: the word line is expected at the decoder's delay at tt
# (Row decoder, section Decoder bench), and SE at 50% follows it by the bit
# line's share of the access budget. SE stays high as long as in the sense
# bench, and the clock falls with it. DOUT is read DECIDE before SE falls.
DECODE = 0.24
BITLINE_SHARE = 0.3
SENSE_HIGH = 1.0
DECIDE = 0.1

# DB falls for REFERENCE_FALL ns at the sense bench's zero rate, 100 mV in
# 195.1 ps, while D stays at the supply
REFERENCE_FALL = 0.5
REFERENCE_RATE = "0.1/195.1p"

# Load of each DOUT, the sense bench's
DOUT_LOAD = "5f"

# Dummy column's precharge, the size of the tile's precharge-equaliser
DUMMY_PRECHARGE_WIDTH = "0.8u"

# Print step and largest time step in ps
STEP = 10


def stored_zero(row: int, column: int) -> bool:
    """A checkerboard over the data columns.

    Row 0 stores a zero in the even columns and row 15 in the odd ones, so
    every DOUT turns over in each read.
    """
    return (row + column) % 2 == 0


def set_columns(trial: Trial) -> list[int]:
    """Columns whose cells the deck sets, the data columns.

    The dummy column's cores are wired to their values. In the slice, LVS
    cannot tell the columns without periphery apart, so the extraction
    leaves their cells' nodes unnamed and they start from the operating
    point.
    """
    return [*range(trial.data_columns)]


def high_time() -> float:
    """Clock high, from the start of its rise to the start of its fall."""
    return DECODE + BITLINE_SHARE + SENSE_HIGH


def rise_time(read: int) -> float:
    """Start of the rising clock edge of a read."""
    return FIRST_EDGE + read * (high_time() + LOW)


def fall_time(read: int) -> float:
    """Start of the falling clock edge of a read."""
    return rise_time(read) + high_time()


def read_cases(trial: Trial) -> list[tuple[int, int, str, str]]:
    """Row, column, falling line and stored value of each measured read.

    In each row the first and last data columns of each value are read,
    nearest to and furthest from the decoder.
    """
    cases = []
    for row in READ_ROWS:
        zeros = [column for column in range(trial.data_columns) if stored_zero(row, column)]
        ones = [column for column in range(trial.data_columns) if not stored_zero(row, column)]
        cases += [(row, column, f"xtile.bl[{column}]", "zero") for column in ends(zeros)]
        cases += [(row, column, f"xtile.blb[{column}]", "one") for column in ends(ones)]
    return cases


def ends(columns: list[int]) -> list[int]:
    """The first and last of the columns, once where they are the same column."""
    return list(dict.fromkeys((columns[0], columns[-1])))


def case_name(row: int, column: int, value: str) -> str:
    return f"{value}_row{row}_column{column}"


def figures(trial: Trial) -> list[str]:
    """Every figure the bench prints, each once."""
    names = []
    for row, column, _, value in read_cases(trial):
        names += [f"{case_name(row, column, value)}_ps", f"dout_row{row}_column{column}", f"dout_row{row}_column{column}_ps"]
    return names + ["delay0_ps", "delay1_ps", "dout0_ps", "dout1_ps"]


def points(edges: list[tuple[float, str]]) -> str:
    return " ".join(f"{time:g}n {value}" for time, value in edges)


def clock_points() -> str:
    edges = [(0.0, "0")]
    for read in range(len(READ_ROWS)):
        rise, fall = rise_time(read), fall_time(read)
        edges += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return points(edges)


def precharge_points() -> str:
    """PCHB rises RELEASE before each rising clock edge and falls with the clock."""
    edges = [(0.0, "0")]
    for read in range(len(READ_ROWS)):
        release, fall = rise_time(read) - RELEASE, fall_time(read)
        edges += [(release, "0"), (release + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return points(edges)


def sense_points() -> str:
    """SE crosses 50% DECODE + BITLINE_SHARE after the clock does, and falls with the clock."""
    edges = [(0.0, "0")]
    for read in range(len(READ_ROWS)):
        rise, fall = rise_time(read) + DECODE + BITLINE_SHARE, fall_time(read)
        edges += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return points(edges)


def reference_points() -> str:
    """DB falls from the word line's expected 50% crossing, holds until SE has fallen, and returns."""
    edges = [(0.0, "{vdd}")]
    for read in range(len(READ_ROWS)):
        start = rise_time(read) + EDGE / 2 + DECODE
        back = fall_time(read) + EDGE
        edges += [(start, "{vdd}"), (start + REFERENCE_FALL, "{vdd-reference_drop}"), (back, "{vdd-reference_drop}"), (back + EDGE, "{vdd}")]
    return points(edges)


def address_points(bit: int) -> str:
    """One address bit: row 0 before the first edge, row 15 from ADDRESS_DELAY after it."""
    def level(row: int) -> str:
        return "{vdd}" if row >> bit & 1 else "0"

    edges = [(0.0, level(READ_ROWS[0]))]
    for read in range(1, len(READ_ROWS)):
        change = rise_time(read - 1) + ADDRESS_DELAY
        edges += [(change, level(READ_ROWS[read - 1])), (change + EDGE, level(READ_ROWS[read]))]
    return points(edges)


def deck(trial: Trial, ports: list[str], rows: int = 16) -> str:
    stop = fall_time(len(READ_ROWS) - 1) + EDGE
    lines = [
        f"Read of the {trial.name}",
        "",
        "* Generated by scripts/tile_read_deck.py; do not edit.",
        f"* Word lines {READ_ROWS[0]} and {READ_ROWS[1]} are raised in turn through the decoder from precharged bit lines.",
        "* The data columns store a checkerboard, a zero where row and column add to an",
        f"* even number, so row {READ_ROWS[0]} reads a zero in even columns and row {READ_ROWS[1]} in odd ones. The",
        "* dummy column's reference cores are wired to a zero and its timing cores to a",
        "* one. Each DOUT starts at the value it is not about to read, so every DOUT",
        "* turns over in both reads.",
        "* Bench sources stand in for the control cell and the dummy column's periphery.",
        "* One clock drives DECODER_CLK, WLEN and the write drivers' CLK. WEN and every",
        "* DIN stay low, so the drivers never pull. PCHB is released before each rising",
        "* edge and falls with the clock. SE crosses 50% at the decoder's delay at tt",
        "* plus the bit line's share of the access budget. D stays at the supply and DB",
        "* falls at the sense bench's zero rate from the word line's expected rise.",
    ]
    if trial.data_columns < DUMMY_COLUMN:
        lines += [
            f"* Columns {trial.data_columns} to {DUMMY_COLUMN - 1} have no periphery, and their bit lines are left open.",
            "* LVS cannot tell them apart, so their cells have no names in the extraction",
            "* and start from the operating point.",
        ]
    lines += [
        "",
        ".option klu",
        "",
        "* Reference line's fall",
        f".param reference_drop={{{REFERENCE_RATE}*{REFERENCE_FALL:g}n}}",
        "",
        "* Supplies",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* Tile",
    ]

    # Tile instance in port order
    nets = {f"ADDR[{bit}]": f"addr{bit}" for bit in range(4)}
    nets.update({"DECODER_CLK": "clock", "WLEN": "clock", "CLK": "clock", "WEN": "wen", "VDD": "vdd", "VSS": "vss"})
    nets.update({f"DIN[{column}]": "din" for column in range(trial.data_columns)})
    nets.update({f"DOUT[{column}]": f"dout{column}" for column in range(trial.data_columns)})
    for column in (DUMMY_COLUMN, TIMING_COLUMN):
        nets.update({f"BL[{column}]": f"bl{column}", f"BLB[{column}]": f"blb{column}"})
    nets.update({"D": "d", "DB": "db", "SE": "se", "PCHB": "pchb"})
    lines.append(f"xtile {' '.join(nets[port] for port in ports)} {trial.cell}")

    # DOUT loads
    lines += ["", "* DOUT loads"]
    lines += [f"cdout{column} dout{column} vss {DOUT_LOAD}" for column in range(trial.data_columns)]

    # Clock, address, write enable and data
    lines += [
        "",
        "* Clock of the decoder and the write drivers, and the address changed after the first edge",
        f"vclock clock 0 pwl({clock_points()})",
    ]
    lines += [f"vaddr{bit} addr{bit} 0 pwl({address_points(bit)})" for bit in range(4)]
    lines += ["", "* Write enable and data, held low", "vwen wen 0 0", "vdin din 0 0"]

    # Precharge and sense enable
    lines += [
        "",
        "* Precharge and sense enable",
        f"vpchb pchb 0 pwl({precharge_points()})",
        f"vse se 0 pwl({sense_points()})",
        "",
        "* Reference lines",
        "vd d 0 {vdd}",
        f"vdb db 0 pwl({reference_points()})",
    ]

    # Dummy column's precharge
    lines += ["", "* Dummy column's bit lines, precharged through kit PMOS as a data column's"]
    for column in (DUMMY_COLUMN, TIMING_COLUMN):
        bl, blb = f"bl{column}", f"blb{column}"
        lines += [
            f"xpdummy{column} {bl} pchb vdd vdd sg13_lv_pmos w={DUMMY_PRECHARGE_WIDTH} l=0.13u ng=1",
            f"xequaliser{column} {bl} pchb {blb} vdd sg13_lv_pmos w={DUMMY_PRECHARGE_WIDTH} l=0.13u ng=1",
            f"xpdummyb{column} {blb} pchb vdd vdd sg13_lv_pmos w={DUMMY_PRECHARGE_WIDTH} l=0.13u ng=1",
        ]

    # Stored data of every cell, and DOUT opposite the first read
    lines += ["", "* Stored data"]
    for row in range(rows):
        entries = []
        for column in set_columns(trial):
            low, high = ("q", "qb") if stored_zero(row, column) else ("qb", "q")
            cell = f"xtile.xarray.xrow{row}_column{column}"
            entries += [f"v({cell}.{low})=0", f"v({cell}.{high})={{vdd}}"]
        lines.append(".ic " + " ".join(entries))
    first = READ_ROWS[0]
    outputs = [f"v(dout{column})={{vdd}}" if stored_zero(first, column) else f"v(dout{column})=0" for column in range(trial.data_columns)]
    lines += ["", "* DOUT before the first read", ".ic " + " ".join(outputs)]

    # Measure each read
    lines += [
        "",
        ".control",
        "set noaskquit",
        f"tran {STEP}p {stop:g}n 0 {STEP}p",
        "",
        "* Levels from the supply",
        "let supply = v(vdd)[0]",
        "let half = supply/2",
        "",
        "* Take each line's level at the clock's rising 50%, after the precharge's release,",
        "* and refuse one not precharged",
        "let low_lines = 0",
    ]
    cases = read_cases(trial)
    clock_half = {row: rise_time(read) + EDGE / 2 for read, row in enumerate(READ_ROWS)}
    for row, column, line, value in cases:
        name = case_name(row, column, value)
        lines.append(f"meas tran start_{name} find v({line}) at={clock_half[row]:g}n")
        lines.append(f"let low_lines = low_lines + (start_{name} lt supply - 0.005)")
        lines.append(f"let level_{name} = start_{name} - 0.1")
    lines += ["", "* Time each line from its word line at 50% to 100 mV below its level"]
    for row in READ_ROWS:
        lines.append(f"meas tran wl_row{row} when v(xtile.wl[{row}])=half rise=1")
    for row, column, line, value in cases:
        name = case_name(row, column, value)
        lines.append(f"meas tran fall_{name} when v({line})=level_{name} fall=1 td={rise_time(READ_ROWS.index(row)):g}n")

    # Bit-line delays and their worst
    zeros = [f"{case_name(row, column, value)}_ps" for row, column, _, value in cases if value == "zero"]
    ones = [f"{case_name(row, column, value)}_ps" for row, column, _, value in cases if value == "one"]
    lines += [
        "",
        "* Print each bit line and the worst of each value",
        "if low_lines gt 0",
        f'  echo "{trial.bench}: $&low_lines bit lines were not precharged before a read, so no bit-line delay is printed"',
        "else",
    ]
    for row, column, _, value in cases:
        name = case_name(row, column, value)
        lines.append(f"  let {name}_ps = (fall_{name} - wl_row{row})*1e12")
    lines += [
        f"  print {' '.join(zeros)}",
        f"  print {' '.join(ones)}",
        *worst("delay0_ps", zeros),
        *worst("delay1_ps", ones),
        "  print delay0_ps delay1_ps",
        "end",
    ]

    # DOUT of each read, from SE at 50% to DOUT at 50%
    lines += [
        "",
        "* Find SE of each read, and read DOUT 0.1 ns before SE falls",
    ]
    for read, row in enumerate(READ_ROWS):
        lines += [
            f"meas tran se_row{row} when v(se)=$&half rise={read + 1}",
            f"meas tran se_end_row{row} when v(se)=$&half fall={read + 1}",
            f"let decided_row{row} = se_end_row{row} - {DECIDE:g}e-9",
        ]
    lines += ["", "* Time each DOUT that turns over to the stored value", "let turned = 0"]
    for row, column, _, value in cases:
        name = f"row{row}_column{column}"
        edge, before, after = ("fall", "gt", "lt") if value == "zero" else ("rise", "lt", "gt")
        lines += [
            f"meas tran before_{name} find v(dout{column}) at=$&se_row{row}",
            f"meas tran after_{name} find v(dout{column}) at=$&decided_row{row}",
            f"let dout_{name} = after_{name} gt half",
            f"print dout_{name}",
            f"if before_{name} {before} half and after_{name} {after} half",
            f"  meas tran turn_{name} when v(dout{column})=$&half {edge}=1 from=$&se_row{row} to=$&decided_row{row}",
            f"  let dout_{name}_ps = (turn_{name} - se_row{row})*1e12",
            f"  print dout_{name}_ps",
            "  let turned = turned + 1",
            "else",
            f'  echo "{trial.bench}: DOUT[{column}] did not {edge} to the stored {value} of row {row}, so no delay is printed"',
            "end",
        ]
    zero_outputs = [f"dout_row{row}_column{column}_ps" for row, column, _, value in cases if value == "zero"]
    one_outputs = [f"dout_row{row}_column{column}_ps" for row, column, _, value in cases if value == "one"]
    lines += [
        "",
        "* Print the worst DOUT of each value once every DOUT has turned",
        f"if turned eq {len(cases)}",
        *worst("dout0_ps", zero_outputs),
        *worst("dout1_ps", one_outputs),
        "  print dout0_ps dout1_ps",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="compare with the committed deck")
    arguments = parser.parse_args(argv)

    # Write or check the deck of each trial
    status = 0
    for trial in TRIALS:
        tile = make_cell(trial.cell)
        text = deck(trial, tile.ports, tile.rows)
        if not arguments.check:
            trial.deck.write_text(text)
            print(f"tile_read_deck: wrote {trial.deck}")
        elif trial.deck.is_file() and trial.deck.read_text() == text:
            print(f"tile_read_deck: {trial.deck} is up to date")
        else:
            print(f"tile_read_deck: {trial.deck} differs from what the generator writes", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
