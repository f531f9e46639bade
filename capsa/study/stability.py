"""Own runs of the stability benches."""

import bisect
from dataclasses import dataclass
from pathlib import Path

from capsa import spice
from capsa.study.bench import Corner, deck

# Paths from the project's root, where make and the scripts run
BUTTERFLY = Path("benches/butterfly.sp")
NCURVE = Path("benches/ncurve.sp")
WRITETRIP = Path("benches/writetrip.sp")

# Word line low for hold and high for read, and the stored values
CONDITIONS = ("hold", "read")
STATES = (0, 1)

# Crossing counts of a cell that keeps both states, or only one
BISTABLE = 3
MONOSTABLE = 1

WRITE_FIGURES = ("trip_bl_mv", "trip_blb_mv")


@dataclass(frozen=True)
class Butterfly:
    """Where the two transfer curves cross, in mV of Q and QB, and the square in each lobe."""

    condition: str
    crossings: tuple[tuple[float, float], ...]
    snm: tuple[float, float]


@dataclass(frozen=True)
class NCurve:
    """Zero crossings of the current into the node that is low in one state, in mV of that node."""

    condition: str
    state: int
    crossings: tuple[float, ...]
    svnm: float


def count(output: str, name: str) -> int:
    """A crossing count, which must be a whole number."""
    number = spice.values(output, [name])[name]
    if number != round(number) or number < 0:
        raise spice.SimulationError(f"{name} = {number} is not a count")
    return int(round(number))


def read_butterfly(output: str) -> dict:
    """The butterfly of each condition, from the bench's printout."""
    butterflies = {}
    for condition in CONDITIONS:
        crossings = count(output, f"{condition}_crossings")
        if crossings not in (BISTABLE, MONOSTABLE):
            raise spice.SimulationError(f"the {condition} curves cross {crossings} times")
        names = [f"{condition}_cross{order}_{node}_mv" for order in range(1, crossings + 1) for node in ("q", "qb")]
        names += [f"{condition}_snm0_mv", f"{condition}_snm1_mv"]
        figures = spice.values(output, names)
        points = tuple(
            (figures[f"{condition}_cross{order}_q_mv"], figures[f"{condition}_cross{order}_qb_mv"])
            for order in range(1, crossings + 1)
        )
        snm = (figures[f"{condition}_snm0_mv"], figures[f"{condition}_snm1_mv"])
        butterflies[condition] = Butterfly(condition, points, snm)
    return butterflies


def snm_figures(butterflies: dict) -> dict:
    """The four SNMs of one butterfly run, by the bench's figure names."""
    return {
        f"{condition}_snm{state}_mv": butterflies[condition].snm[state]
        for condition in CONDITIONS
        for state in STATES
    }


def read_ncurves(output: str) -> dict:
    """The N-curve of each condition and state, from the bench's printout."""
    curves = {}
    for condition in CONDITIONS:
        for state in STATES:
            prefix = f"{condition}_ncurve{state}"
            crossings = count(output, f"{prefix}_crossings")
            if crossings not in (BISTABLE, MONOSTABLE):
                raise spice.SimulationError(f"the {condition} N-curve of state {state} crosses zero {crossings} times")
            names = [f"{prefix}_cross{order}_mv" for order in range(1, crossings + 1)]
            figures = spice.values(output, [*names, f"{condition}_svnm{state}_mv"])
            points = tuple(figures[name] for name in names)
            curves[(condition, state)] = NCurve(condition, state, points, figures[f"{condition}_svnm{state}_mv"])
    return curves


def read_writetrip(output: str) -> dict:
    """Each write trip in mV, or None where the bench printed none because the cell was not written."""
    lines = spice.printed(output)
    trips = {}
    for name in WRITE_FIGURES:
        trips[name] = spice.values(output, [name])[name] if name in lines else None
    return trips


def run_bench(netlists: list[Path], corner: Corner, folder: Path, bench: Path) -> str:
    """One run of a bench at a corner, in its own folder."""
    return spice.run(deck(netlists, corner, bench), folder, Path(bench).stem)


def read_curves(path: Path) -> list[list[float]]:
    """Columns of a wrdata file, which holds the scale before each vector."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"curve file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise spice.SimulationError(f"{path}:{number} is not a row of numbers") from error
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise spice.SimulationError(f"{path} has no rows, or rows of unequal length")
    return [list(column) for column in zip(*rows)]


def butterfly_curves(path: Path) -> tuple[list, list]:
    """The QB-side curve as (Q, QB) points and the Q-side curve as (Q, QB) points, from the bench's curve file."""
    columns = read_curves(path)
    if len(columns) != 10:
        raise spice.SimulationError(f"{path} holds {len(columns)} columns, not the 10 of five vectors")
    qb_side = list(zip(columns[1], columns[3]))
    q_side = list(zip(columns[5], columns[7]))
    return qb_side, q_side


def interpolator(points: list[tuple[float, float]]):
    """A function through points that are monotonic in their first value, held flat beyond the ends."""
    ordered = sorted(points)
    xs = [x for x, _ in ordered]
    ys = [y for _, y in ordered]

    def at(x: float) -> float:
        if x <= xs[0]:
            return ys[0]
        if x >= xs[-1]:
            return ys[-1]
        index = bisect.bisect_right(xs, x)
        x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
        return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    return at


@dataclass(frozen=True)
class Square:
    """A square in one lobe of a butterfly, by its lower left corner and side, in the units of the curves."""

    left: float
    bottom: float
    side: float


def largest_square(qb_side: list, q_side: list, state: int, supply: float, step: float = 1e-3) -> Square:
    """The largest square in one lobe, searched without rotation.

    The zero lobe, where Q is low, lies right of the Q-side curve and below the QB-side curve,
    and the one lobe left of the first and above the second. A square in the zero lobe touches
    the Q-side curve at its lower left corner and the QB-side curve at its upper right, and the
    one lobe is the mirror image. Each lower left corner on the first curve is tried, and the
    side is found by bisection. A square that reaches past the rails is dropped, because the
    same regions also run on past each stable point outside them, and a cell that keeps one
    state only has no crossing to close its lobe.
    """
    qb_of_q = interpolator(qb_side)
    q_of_qb = interpolator([(qb, q) for q, qb in q_side])
    best = Square(0.0, 0.0, 0.0)
    steps = int(round(supply / step))
    for index in range(steps + 1):
        corner = index * step

        # Place the lower left corner on the first curve
        if state == 0:
            left, bottom = q_of_qb(corner), corner
        else:
            left, bottom = corner, qb_of_q(corner)
        if not (0 <= left <= supply and 0 <= bottom <= supply):
            continue

        # Grow the square until its upper right corner meets the second curve
        def room(side: float) -> float:
            if state == 0:
                return qb_of_q(left + side) - bottom - side
            return q_of_qb(bottom + side) - left - side

        if room(0.0) <= 0:
            continue
        small, large = 0.0, supply
        for _ in range(50):
            middle = (small + large) / 2
            small, large = (middle, large) if room(middle) > 0 else (small, middle)

        # Drop a square whose upper right corner lies past the rails
        if left + small > supply or bottom + small > supply:
            continue
        if small > best.side:
            best = Square(left, bottom, small)
    return best
