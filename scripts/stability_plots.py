"""Butterfly and N-curve plots."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib.figure import Figure  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.study import bench, stability  # noqa: E402

CELL = "bitcell_asym"
CORNER = "tt"

# Largest difference in mV between a drawn square and the bench's SNM of the same lobe
TOLERANCE_MV = 1.0

# Figure sizes in inches, drawn at DPI
DPI = 100
FULL_SIZE = (10.0, 5.0)
DOC_SIZE = (3.6, 3.6)

# Curves of each plot, and the node that each N-curve sweeps
CURVE_COLORS = ("tab:blue", "tab:orange")
SQUARE_COLORS = {0: "tab:green", 1: "tab:red"}
SWEPT_NODES = {0: "Q", 1: "QB"}

BUTTERFLY_FILES = tuple(f"{condition}_curves.txt" for condition in stability.CONDITIONS)
NCURVE_FILES = tuple(
    f"{condition}_ncurve{state}.txt" for condition in stability.CONDITIONS for state in stability.STATES
)


class PlotError(ValueError):
    """Bench curves that disagree with the bench's own figures."""


@dataclass(frozen=True)
class Lobe:
    """The largest square of one lobe and the SNM that the bench printed for it, in mV."""

    state: int
    square: stability.Square
    snm: float


@dataclass(frozen=True)
class ButterflyPlot:
    """Both transfer curves of one condition as (Q, QB) points in V, with the square of each lobe."""

    condition: str
    qb_side: list[tuple[float, float]]
    q_side: list[tuple[float, float]]
    lobes: tuple[Lobe, ...]


@dataclass(frozen=True)
class NCurvePlot:
    """One N-curve as the swept node in V and the current into the cell in A, with its printed crossings."""

    node: list[float]
    current: list[float]
    figures: stability.NCurve


def fresh_run(netlist: Path, corner: bench.Corner, folder: Path, deck: Path, curve_files: tuple[str, ...]) -> str:
    """One bench run, with the curve files of an earlier run removed first.

    A bench that stops writing a curve file would otherwise be plotted from the last run's file.
    """
    for name in curve_files:
        (folder / name).unlink(missing_ok=True)
    return stability.run_bench([netlist], corner, folder, deck)


def lobe(butterfly: stability.Butterfly, qb_side: list, q_side: list, state: int, supply: float) -> Lobe:
    """The largest square of one lobe, which must match the bench's SNM of that lobe."""
    square = stability.largest_square(qb_side, q_side, state, supply)
    snm = butterfly.snm[state]
    if abs(square.side * 1000 - snm) > TOLERANCE_MV:
        raise PlotError(
            f"{butterfly.condition} state {state}: the square is {square.side * 1000:.3f} mV, "
            f"the bench printed {snm:.3f} mV"
        )
    print(
        f"stability_plots: {butterfly.condition} state {state}: square at ({square.left:.3f} V, "
        f"{square.bottom:.3f} V), side {square.side * 1000:.2f} mV, SNM {snm:.2f} mV"
    )
    return Lobe(state, square, snm)


def run_butterflies(netlist: Path, corner: bench.Corner, folder: Path) -> dict[str, ButterflyPlot]:
    """The butterfly of each condition, from one run of the butterfly bench."""
    print(f"stability_plots: butterfly at {corner.name} on {netlist}")
    output = fresh_run(netlist, corner, folder, stability.BUTTERFLY, BUTTERFLY_FILES)
    printed = stability.read_butterfly(output)
    butterflies = {}
    for condition in stability.CONDITIONS:
        qb_side, q_side = stability.butterfly_curves(folder / f"{condition}_curves.txt")
        lobes = tuple(lobe(printed[condition], qb_side, q_side, state, corner.vdd) for state in stability.STATES)
        butterflies[condition] = ButterflyPlot(condition, qb_side, q_side, lobes)
    return butterflies


def run_ncurves(netlist: Path, corner: bench.Corner, folder: Path) -> dict[tuple[str, int], NCurvePlot]:
    """The N-curve of each condition and state, from one run of the N-curve bench."""
    print(f"stability_plots: N-curves at {corner.name} on {netlist}")
    output = fresh_run(netlist, corner, folder, stability.NCURVE, NCURVE_FILES)
    printed = stability.read_ncurves(output)
    curves = {}
    for (condition, state), figures in printed.items():
        path = folder / f"{condition}_ncurve{state}.txt"
        columns = stability.read_curves(path)
        if len(columns) != 4:
            raise spice.SimulationError(f"{path} holds {len(columns)} columns, not the 4 of two vectors")
        curves[(condition, state)] = NCurvePlot(columns[1], columns[3], figures)
    return curves


def draw_butterfly(axes, butterfly: ButterflyPlot, supply: float, font_size: float) -> None:
    """Both transfer curves of one condition within the rails, with the square of each lobe."""

    # Draw both transfer curves
    for points, color, label in (
        (butterfly.qb_side, CURVE_COLORS[0], "QB against forced Q"),
        (butterfly.q_side, CURVE_COLORS[1], "Q against forced QB"),
    ):
        axes.plot([q for q, _ in points], [qb for _, qb in points], color=color, linewidth=1.2, label=label)

    # Draw the square of each lobe, or name the lobe that is lost
    for entry in butterfly.lobes:
        square, color = entry.square, SQUARE_COLORS[entry.state]
        if square.side > 0:
            axes.add_patch(
                Rectangle(
                    (square.left, square.bottom),
                    square.side,
                    square.side,
                    facecolor=color,
                    edgecolor=color,
                    alpha=0.3,
                    label=f"state {entry.state} SNM {entry.snm:.1f} mV",
                )
            )
        else:
            axes.plot([], [], " ", label=f"state {entry.state} lost")

    # Limit the axes to the rails
    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)", fontsize=font_size)
    axes.set_ylabel("QB (V)", fontsize=font_size)
    axes.tick_params(labelsize=font_size)
    axes.grid(linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper right", fontsize=font_size * 0.85)


def draw_ncurve(axes, condition: str, curves: dict, font_size: float) -> None:
    """Both N-curves of one condition in uA, with the zero line and the crossings."""
    axes.axhline(0, color="black", linewidth=0.8)

    # Draw each state's curve and mark where it crosses zero
    for state, color in zip(stability.STATES, CURVE_COLORS):
        curve = curves[(condition, state)]
        label = f"state {state}, {SWEPT_NODES[state]} swept, SVNM {curve.figures.svnm:.1f} mV"
        axes.plot(curve.node, [current * 1e6 for current in curve.current], color=color, linewidth=1.2, label=label)
        crossings = [millivolts / 1000 for millivolts in curve.figures.crossings]
        axes.plot(crossings, [0.0] * len(crossings), "o", color=color, markerfacecolor="none", markersize=6)

    # Label the axes
    axes.set_xlim(min(curves[(condition, 0)].node), max(curves[(condition, 0)].node))
    axes.set_xlabel("Swept node (V)", fontsize=font_size)
    axes.set_ylabel("Current into the cell (µA)", fontsize=font_size)
    axes.tick_params(labelsize=font_size)
    axes.grid(linewidth=0.4, alpha=0.5)
    axes.legend(loc="lower right", fontsize=font_size * 0.85)


def save(figure: Figure, path: Path, description: str) -> None:
    """Write a PNG whose bytes depend only on the picture.

    Agg writes no time into a PNG, and its software entry, which would name matplotlib's
    version, names this script instead.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "scripts/stability_plots.py", "Description": description}
    figure.savefig(path, format="png", dpi=DPI, metadata=metadata)
    print(f"stability_plots: wrote {path}")


def title(corner: bench.Corner) -> str:
    """The cell and corner, for titles and descriptions."""
    return f"{CELL} at {corner.name}, {corner.vdd:g} V, {corner.temperature:g} C"


def plot_butterflies(butterflies: dict, corner: bench.Corner, path: Path) -> None:
    """Hold and read butterflies side by side."""
    figure = Figure(figsize=FULL_SIZE, layout="constrained")
    for axes, condition in zip(figure.subplots(1, 2), stability.CONDITIONS):
        draw_butterfly(axes, butterflies[condition], corner.vdd, 10)
        axes.set_title(condition.capitalize())
    figure.suptitle(f"Butterfly of {title(corner)}")
    save(figure, path, f"Hold and read butterflies of {title(corner)}")


def plot_ncurves(curves: dict, corner: bench.Corner, path: Path) -> None:
    """Hold and read N-curves side by side."""
    figure = Figure(figsize=FULL_SIZE, layout="constrained")
    for axes, condition in zip(figure.subplots(1, 2), stability.CONDITIONS):
        draw_ncurve(axes, condition, curves, 10)
        axes.set_title(condition.capitalize())
    figure.suptitle(f"N-curves of {title(corner)}")
    save(figure, path, f"Hold and read N-curves of {title(corner)}")


def plot_datasheet(butterflies: dict, corner: bench.Corner, path: Path) -> None:
    """The read butterfly alone, small enough for doc/."""
    figure = Figure(figsize=DOC_SIZE, layout="constrained")
    axes = figure.subplots()
    draw_butterfly(axes, butterflies["read"], corner.vdd, 8)
    axes.set_title(f"Read butterfly at {corner.name}, {corner.vdd:g} V", fontsize=9)
    save(figure, path, f"Read butterfly of {title(corner)}")


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Draw the butterfly and N-curve plots of the bit cell at tt")
    parser.add_argument("netlists", type=Path, help=f"folder holding {CELL}.spice")
    parser.add_argument("--folder", type=Path, default=Path("build/plots"))
    parser.add_argument("--doc", type=Path, help="path of the small read butterfly for the datasheet")
    arguments = parser.parse_args(argv)

    # Run both benches before drawing, so a failed run leaves no plot
    try:
        corner = bench.read_corner(CORNER)
        netlist = arguments.netlists / f"{CELL}.spice"
        butterflies = run_butterflies(netlist, corner, arguments.folder / "butterfly")
        curves = run_ncurves(netlist, corner, arguments.folder / "ncurve")
    except (PlotError, spice.SimulationError) as error:
        print(f"stability_plots: FAIL: {error}", file=sys.stderr)
        return 1

    # Draw the plots
    plot_butterflies(butterflies, corner, arguments.folder / "butterfly.png")
    plot_ncurves(curves, corner, arguments.folder / "ncurve.png")
    if arguments.doc:
        plot_datasheet(butterflies, corner, arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
