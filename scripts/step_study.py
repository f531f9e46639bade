"""Time-step study of a bench.

    python scripts/step_study.py BENCH [--reference PATH] [--deck NAME=PATH ...]
        [--step PRINT,LARGEST ...] [--corner tt --corner ss_slow] [--samples N]
        [--jobs 4] [--folder build/step_study]

The bench's own deck is the reference unless another is named. Each candidate
is another deck, or the reference with every tran line set to a print step and
a largest step. signoff sim prepares each deck on the extracted netlists, and
each prepared run is then simulated again in ngspice on one thread, timed by
its CPU time.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from capsa import spice  # noqa: E402

CONFIG = Path("signoff/sram.toml")

# A change above this share of the reference fails the candidate
LIMIT = 0.01

# Changes are compared at this resolution, then by figure name
RESOLUTION = 1e-6

TRAN = re.compile(r"^(\s*tran)\s+(.*?)\s*$", re.IGNORECASE | re.MULTILINE)
STUDY_CONFIG = """# Configuration of one candidate of the step study; written by scripts/step_study.py
include = "{config}"
name = "{name}"

[[bench]]
name = "study"
deck = "{deck}"
"""


class StudyError(RuntimeError):
    """A deck, run or figure that the study can't use."""


@dataclass
class Run:
    """One prepared deck at one corner, or one mismatch sample of it."""

    where: str
    folder: Path
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0


def rows_of(bench: str, config: Path = CONFIG) -> list[str]:
    """Names of the figures that the configuration's rows read from the bench."""
    names, seen, pending = [], set(), [config]
    while pending:
        path = REPO / pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from error
        includes = data.get("include", [])
        pending += [includes] if isinstance(includes, str) else includes
        for row in data.get("spec", []):
            prefix, _, name = str(row.get("figure", "")).partition(".")
            if prefix == bench and name not in names:
                names.append(name)
    if not names:
        raise StudyError(f"no row of {config} reads a figure of the bench {bench}")
    return names


def with_step(deck: str, print_step: str, largest: str, where: str) -> str:
    """The deck with every tran line at the print step and the largest step."""
    if not TRAN.search(deck):
        raise StudyError(f"{where}: no tran line")

    # Keep each line's stop and start time
    def rewrite(match: re.Match) -> str:
        fields = match.group(2).split()
        if not 2 <= len(fields) <= 4:
            raise StudyError(f"{where}: the line {match.group(0).strip()!r} can't be rewritten")
        start = fields[2] if len(fields) > 2 else "0"
        return f"{match.group(1)} {print_step} {fields[1]} {start} {largest}"

    return TRAN.sub(rewrite, deck)


def figures_of(output: str, names: list[str], where: str) -> dict:
    """The last value of each named figure that a run printed."""
    printed = spice.printed(output)
    figures = {}
    for name in names:
        texts = printed.get(name.lower())
        if not texts:
            raise StudyError(f"{where}: {name} was not printed")
        try:
            value = float(texts[-1])
        except ValueError as error:
            raise StudyError(f"{where}: {name} = {texts[-1]!r} is not a number") from error
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} = {texts[-1]} is not finite")
        figures[name] = value
    return figures


def change(reference: float, candidate: float) -> float:
    """Relative change of a figure, infinite where a zero moved."""
    if reference == 0:
        return 0.0 if candidate == 0 else math.inf
    return abs(candidate - reference) / abs(reference)


def largest_change(reference: dict, candidate: dict) -> tuple[str, float]:
    """The figure that moved most, ties broken at the resolution and then by name."""
    missing = sorted(set(reference) ^ set(candidate))
    if missing:
        raise StudyError(f"figures {', '.join(missing)} are in one run only")
    changes = {name: change(reference[name], candidate[name]) for name in reference}
    name = min(changes, key=lambda key: (-round(changes[key] / RESOLUTION) if math.isfinite(changes[key]) else -math.inf, key))
    return name, changes[name]


def sigma(values: list[float]) -> float:
    """Sample standard deviation, over n - 1."""
    if len(values) < 2:
        raise StudyError(f"a sigma needs two samples or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sign_flips(reference: list[float], candidate: list[float]) -> list[int]:
    """Indices of the samples whose figure changed sign."""
    if len(reference) != len(candidate):
        raise StudyError(f"{len(reference)} reference samples against {len(candidate)}")
    return [index for index, (old, new) in enumerate(zip(reference, candidate)) if (old > 0) != (new > 0) or (old < 0) != (new < 0)]


def prepare(bench: str, name: str, deck: Path, corner: str, samples: int, folder: Path) -> list[Run]:
    """Prepare the deck through signoff sim and return its runs."""
    # Give each corner a configuration of its own, since signoff empties a run's folder first
    config = folder / f"{name}_{corner}.toml"
    config_name = f"step_{bench}_{name}_{corner}"
    config.write_text(STUDY_CONFIG.format(config=CONFIG, name=config_name, deck=deck.resolve().relative_to(REPO)))
    command = ["signoff", "sim", str(config.resolve().relative_to(REPO)), "study", "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    print(f"step_study: {name} {corner}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{name} {corner}: signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    base = REPO / "build" / "signoff" / f"{config_name}.sim.study" / "spec" / "study"
    wheres = [f"{corner}_sample_{index}" for index in range(1, samples + 1)] if samples else [corner]
    runs = [Run(where, base / where) for where in wheres]
    for run in runs:
        if not (run.folder / "run.sp").is_file():
            raise StudyError(f"{name}: no prepared deck in {run.folder}")
    return runs


def simulate(run: Run, names: list[str]) -> Run:
    """Run a prepared deck on one thread and read its figures and CPU time."""
    spice.write_spiceinit(run.folder)
    environment = {**os.environ, "PDK": spice.KIT, "OMP_NUM_THREADS": "1"}
    with open(run.folder / "study.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (run.folder / "study.log").read_text()
    if process.returncode != 0 or "Simulation executed" not in output:
        raise StudyError(f"{run.folder}: ngspice failed, see study.log")
    run.figures = figures_of(output, names, str(run.folder))
    run.seconds = usage.ru_utime + usage.ru_stime
    return run


def candidates(arguments, reference: Path, folder: Path) -> dict[str, Path]:
    """Each deck of the study by name, the reference first."""
    decks = {"reference": reference}
    for entry in arguments.deck:
        name, _, path = entry.partition("=")
        if not name or not path or name in decks:
            raise StudyError(f"--deck {entry!r} is not a new NAME=PATH")
        decks[name] = Path(path)
    for entry in arguments.step:
        print_step, _, largest = entry.partition(",")
        if not print_step or not largest:
            raise StudyError(f"--step {entry!r} is not PRINT,LARGEST")
        name = f"step_{print_step}_{largest}"
        path = folder / f"{name}.sp"
        path.write_text(with_step(reference.read_text(), print_step, largest, str(reference)))
        decks[name] = path
    for path in decks.values():
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    return decks


def report(bench: str, corner: str, results: dict[str, list[Run]], samples: int) -> list[str]:
    """Lines of the comparison of each candidate with the reference at one corner."""
    reference = results["reference"]
    lines = []
    for name, runs in results.items():
        seconds = sum(run.seconds for run in runs)
        if samples:
            figure = next(iter(reference[0].figures))
            old = [run.figures[figure] for run in reference]
            new = [run.figures[figure] for run in runs]
            moved = change(sigma(old), sigma(new))
            flips = sign_flips(old, new)
            verdict = "holds" if moved <= LIMIT and not flips else "moves"
            lines.append(f"{bench},{corner},{name},sigma {figure},{sigma(new):.4f},{100 * moved:.3f},{len(flips)},{seconds:.1f},{verdict}")
        else:
            worst = max((largest_change(ref.figures, run.figures) for ref, run in zip(reference, runs)), key=lambda item: (round(item[1] / RESOLUTION) if math.isfinite(item[1]) else math.inf))
            verdict = "holds" if worst[1] <= LIMIT else "moves"
            lines.append(f"{bench},{corner},{name},{worst[0]},{runs[0].figures[worst[0]]:.6g},{100 * worst[1]:.3f},,{seconds:.1f},{verdict}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench")
    parser.add_argument("--reference", type=Path, help="deck to compare with, the bench's own by default")
    parser.add_argument("--deck", action="append", default=[], help="NAME=PATH of a candidate deck")
    parser.add_argument("--step", action="append", default=[], help="PRINT,LARGEST, such as 5p,5p")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=REPO / "build" / "step_study")
    arguments = parser.parse_args(argv)
    if arguments.samples < 0 or arguments.jobs < 1:
        parser.error("--samples must be 0 or more and --jobs 1 or more")
    corners = arguments.corner or ["tt", "ss_slow"]
    folder = arguments.folder / arguments.bench
    folder.mkdir(parents=True, exist_ok=True)

    # Find the bench's deck and the figures its rows read
    benches = {entry["name"]: entry["deck"] for entry in tomllib.loads((REPO / CONFIG).read_text()).get("bench", [])}
    if arguments.bench not in benches:
        raise StudyError(f"{CONFIG} has no bench {arguments.bench}")
    names = rows_of(arguments.bench)
    decks = candidates(arguments, arguments.reference or REPO / benches[arguments.bench], folder)

    # Prepare every deck, then simulate all runs on one thread each
    prepared = {(name, corner): prepare(arguments.bench, name, path, corner, arguments.samples, folder) for name, path in decks.items() for corner in corners}
    everything = [run for runs in prepared.values() for run in runs]
    print(f"step_study: {len(everything)} runs on {arguments.jobs} workers", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(lambda run: simulate(run, names), everything))

    # Compare each candidate with the reference
    lines = ["bench,corner,deck,figure,value,change_percent,sign_flips,core_seconds,verdict"]
    for corner in corners:
        lines += report(arguments.bench, corner, {name: prepared[(name, corner)] for name in decks}, arguments.samples)
    (folder / "study.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SimulationError) as error:
        print(f"step_study: {error}", file=sys.stderr)
        sys.exit(1)
