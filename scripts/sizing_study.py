"""Sizing study of the bit cells."""

import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capsa import spice  # noqa: E402
from capsa.cells.table import TABLE_PATH, SizingError, load_table, render_table  # noqa: E402
from capsa.study import bench, study  # noqa: E402

STABILITY_BENCHES = ("butterfly", "writetrip")
LEAKAGE_BENCHES = ("leakage",)


def steps(first: float, last: float, step: float) -> tuple:
    """Sizes from first to last in equal steps, in um, rounded to the nanometre."""
    count = int(round((last - first) / step))
    return tuple(round(first + index * step, 3) for index in range(count + 1))


# Reference grid: pull-down width and access length, both sides alike
REFERENCE_PULLDOWN_WIDTHS = steps(0.15, 0.40, 0.01)
REFERENCE_ACCESS_LENGTHS = (0.13, 0.15, 0.2)

# First attempt: a sweep of the three devices that the asymmetric cell weakens
SWEEP_PULL_UP_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
SWEEP_PULLDOWN_WIDTHS = (0.15, 0.2, 0.25, 0.3)
SWEEP_ACCESS_LENGTHS = (0.13, 0.2, 0.3, 0.5)

# Second attempt: every pairing of PDR width with PGR length, PUL from the sweep
PAIRING_PULLDOWN_WIDTHS = steps(0.15, 0.3, 0.03)
PAIRING_ACCESS_LENGTHS = (0.13, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.7, 1.0)

# Third attempt: the zero-state leakers PDR and PGL at very long gate lengths
LONG_LENGTHS = (5.0, 10.0)

# Fractions of stored zeros in the caches of the technical report "Asymmetric-Cell
# Caches", section on the bit-value distribution
CACHE_ZERO_FRACTIONS = (("level-one data caches", 0.8), ("instruction caches", 0.6))

RECORDS = Path("signoff/out_of_reach")
TABLES = Path("doc/sizing_study_tables.rst")
REFERENCE_TABLES = "reference_tables.rst"


# Candidates


def reference_candidates(base) -> list:
    """Symmetric cells of every pull-down width and access length of the grid."""
    candidates = []
    for width in REFERENCE_PULLDOWN_WIDTHS:
        for length in REFERENCE_ACCESS_LENGTHS:
            changes = {"PDL": (width, base["PDL"].length), "PDR": (width, base["PDR"].length)}
            changes |= {"PGL": (base["PGL"].width, length), "PGR": (base["PGR"].width, length)}
            candidates.append(study.resized(base, changes))
    return candidates


def asymmetric_base(reference, cell: str):
    """The reference's sizes under the asymmetric cell's name."""
    return study.with_name(reference, cell, "provisional", "sizing study candidate")


def weakened(base, pull_up: float, width: float, access: float):
    """The base cell with PUL at a length, PDR at a width and PGR at a length, in um."""
    changes = {
        "PUL": (base["PUL"].width, pull_up),
        "PDR": (width, base["PDR"].length),
        "PGR": (base["PGR"].width, access),
    }
    return study.resized(base, changes)


def sweep_candidates(base) -> list:
    return [
        weakened(base, pull_up, width, access)
        for pull_up in SWEEP_PULL_UP_LENGTHS
        for width in SWEEP_PULLDOWN_WIDTHS
        for access in SWEEP_ACCESS_LENGTHS
    ]


def pairing_candidates(base, pull_up: float) -> list:
    return [weakened(base, pull_up, width, access) for width in PAIRING_PULLDOWN_WIDTHS for access in PAIRING_ACCESS_LENGTHS]


def long_candidates(best) -> list:
    """The best cell so far with PDR, PGL or both at very long gate lengths."""
    candidates = []
    for length in LONG_LENGTHS:
        for devices in (("PDR",), ("PGL",), ("PDR", "PGL")):
            changes = {name: (best[name].width, length) for name in devices}
            candidates.append(study.resized(best, changes))
    return candidates


# Runs


def jobs(candidates: list, folder: Path, limits: dict, reference: Path | None, faults: bool) -> list:
    rows = tuple(study.read_rows(limits, STABILITY_BENCHES))
    leakage_rows = tuple(study.read_rows(limits, LEAKAGE_BENCHES))
    corners = study.read_corners(limits)
    return [
        study.Job(sizing, folder / f"candidate_{index:03d}", rows, leakage_rows, corners, reference, faults)
        for index, sizing in enumerate(candidates, 1)
    ]


def run(name: str, candidates: list, folder: Path, limits: dict, workers: int, reference=None, faults=False) -> list:
    print(f"study: {name}: {len(candidates)} candidates on {workers} workers", flush=True)
    results = study.evaluate_all(jobs(candidates, folder / name, limits, reference, faults), workers)
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"study: {name}: {study.label(result.sizing)} could not be judged: {result.error}", file=sys.stderr)
    if failed:
        raise study.StudyError(f"{len(failed)} candidates of {name} could not be judged")
    write_csv(folder / f"{name}.csv", results)
    qualified = sum(result.qualified for result in results)
    print(f"study: {name}: {qualified} of {len(results)} candidates meet every stability row", flush=True)
    return results


def reference_netlist(sizing, folder: Path) -> Path:
    """The frozen reference, extracted once and named for the leakage bench's slot."""
    netlist = study.extract(sizing, folder / "reference")
    return study.in_slot(netlist, study.SYMMETRIC, folder / "reference" / "slot")


# Output


def fault_text(fault) -> str:
    if fault is None:
        return "not run"
    if not fault.changed:
        return "no change"
    verdict = fault.verdict
    state = "meets" if verdict.met else "fails"
    return f"{state} ({verdict.value:.3g} at {verdict.where})"


def least_margin(result):
    """The stability verdict of least margin, one not measured first, equal margins in row order."""
    def key(pair):
        index, verdict = pair
        return (verdict.margin is not None, round((verdict.margin or 0.0) / study.RESOLUTION), index)

    return min(enumerate(result.verdicts), key=key)[1]


def margin_text(result) -> str:
    if result.error:
        return result.error
    verdict = least_margin(result)
    if verdict.value is None:
        return f"{verdict.row} not printed at {verdict.where}"
    return f"{verdict.row} {verdict.value:.1f} at {verdict.where}"


def state_text(result) -> str:
    if result.qualified:
        return "meets every row"
    if all(verdict.met for verdict in result.verdicts) and not result.sampled:
        return "samples not run"
    return "misses"


def write_csv(path: Path, results: list) -> None:
    """Every figure of every candidate."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["candidate", "area_um2", "qualified", "row", "value", "where", "limit"])
        for result in results:
            name = study.label(result.sizing)
            for verdict in [*result.verdicts, *result.leakage_verdicts]:
                limit = verdict.least if verdict.least is not None else verdict.most
                value = "" if verdict.value is None else f"{verdict.value:.6g}"
                writer.writerow([name, f"{result.area_um2:.4f}", result.qualified, verdict.row, value, verdict.where, limit])
            for figure, value in result.leakage.items():
                writer.writerow([name, f"{result.area_um2:.4f}", result.qualified, figure, f"{value:.6g}", study.LEAKAGE_CORNER, ""])
    print(f"study: figures written to {path}", flush=True)


def csv_table(title: str, header: list, rows: list) -> list:
    lines = [f".. csv-table:: {title}", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
    for row in rows:
        lines.append("   " + ", ".join(f'"{cell}"' for cell in row))
    return lines + [""]


def reference_table(results: list, chosen) -> list:
    header = ["PD W/L", "PG W/L", "Area um2", "Tightest row, worst value in mV", "State"]
    rows = []
    for result in results:
        sizing = result.sizing
        mark = ", chosen" if result is chosen else ""
        rows.append([
            f"{sizing['PDL'].width:g}/{sizing['PDL'].length:g}",
            f"{sizing['PGL'].width:g}/{sizing['PGL'].length:g}",
            f"{result.area_um2:.3f}",
            margin_text(result),
            state_text(result) + mark,
        ])
    return csv_table("Reference candidates, PU 0.15/0.13 um in each", header, rows)


def asymmetric_table(title: str, results: list, chosen) -> list:
    header = ["PUL W/L", "PDR W/L", "PGR W/L", "PGL W/L", "ratio0", "ratio1", "Tightest row, worst value in mV", "State",
              "weak_access_min_length", "weak_pulldown_narrow"]
    rows = []
    for result in results:
        sizing = result.sizing
        faults = {fault.fault: fault for fault in result.faults}
        mark = ", chosen" if result is chosen else ""
        rows.append([
            *(f"{sizing[name].width:g}/{sizing[name].length:g}" for name in ("PUL", "PDR", "PGR", "PGL")),
            f"{result.leakage['ratio0']:.3f}" if result.leakage else "",
            f"{result.leakage['ratio1']:.3f}" if result.leakage else "",
            margin_text(result),
            state_text(result) + mark,
            fault_text(faults.get("weak_access_min_length")),
            fault_text(faults.get("weak_pulldown_narrow")),
        ])
    return csv_table(title, header, rows)


def margins_table(result, title: str, leakage: bool = True) -> list:
    """The worst value of each row; a reference measured against itself leaves the leakage rows out."""
    header = ["Row", "Worst value", "Where", "Limit", "Margin"]
    rows = []
    for verdict in [*result.verdicts, *(result.leakage_verdicts if leakage else [])]:
        limit = f"at least {verdict.least:g}" if verdict.least is not None else f"at most {verdict.most:g}"
        rows.append([verdict.row, f"{verdict.value:.4g}", verdict.where, limit, f"{verdict.margin:.4g}"])
    return csv_table(title, header, rows)


def bit_value_section(chosen) -> list:
    """The chosen cell's leakage averaged over the stored bits, against the reference's."""
    leakage = chosen.leakage
    ratio0, ratio1 = leakage["ratio0"], leakage["ratio1"]
    averages = ", and ".join(
        f"{study.average_ratio(ratio0, ratio1, zeros):.3f} at {zeros:.0%} zeros, as in the report's {where}"
        for where, zeros in CACHE_ZERO_FRACTIONS
    )
    lines = [
        f"At tt_hot the chosen cell leaks {ratio0:.3f} of the reference with a zero stored and {ratio1:.3f} with a one. "
        f"On average it leaks less than the reference {study.break_even_text(ratio0, ratio1)}. "
        f"Its average over the reference's is {averages}.",
        "",
    ]

    # Tabulate both cells in pA
    header = ["Cell", "Zero stored, pA", "One stored, pA", *(f"At {zeros:.0%} zeros, pA" for _, zeros in CACHE_ZERO_FRACTIONS)]
    rows = []
    for cell, zero, one in ((study.SYMMETRIC, leakage["leak0_sym_pa"], leakage["leak1_sym_pa"]),
                            (study.ASYMMETRIC, leakage["leak0_asym_pa"], leakage["leak1_asym_pa"])):
        averages = [f"{zeros * zero + (1 - zeros) * one:.1f}" for _, zeros in CACHE_ZERO_FRACTIONS]
        rows.append([cell, f"{zero:.1f}", f"{one:.1f}", *averages])
    return lines + csv_table("Standby leakage at tt_hot averaged over the stored bits", header, rows)


def write_tables(path: Path, sections: list) -> None:
    lines = [".. Generated by scripts/sizing_study.py (make study). Do not edit.", ""]

    # End each body with one blank line, which closes its last table
    for heading, body in sections:
        body = list(body)
        while body and not body[-1].strip():
            body.pop()
        lines += [heading, "-" * len(heading), "", *body, ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"study: tables written to {path}", flush=True)


def best_of(results: list):
    """The qualified candidate of least ratio0, or None where no candidate qualifies."""
    try:
        return study.least_leakage(results)
    except study.StudyError:
        return None


def record(path: Path, title: str, what: str, results: list, limit: float) -> None:
    """The record of one attempt at leak0_ratio, for the row's out-of-reach list."""
    best = best_of(results)
    lowest = min(results, key=lambda result: (round(result.leakage.get("ratio0", float("inf")), 3), study.label(result.sizing)))
    lines = [
        f"# {title}",
        "",
        "Generated by scripts/sizing_study.py asymmetric (make study). Do not edit.",
        "",
        what,
        "",
        f"{len(results)} candidates were extracted and run, and {sum(result.qualified for result in results)} of them "
        "meet every stability row at every corner, at the three crossings and over 40 mismatch samples.",
        "",
    ]
    if best is None:
        lines.append(f"No candidate of this attempt meets every stability row, so it quotes no ratio against leak0_ratio (at most {limit:g}).")
    else:
        lines.append(
            f"The least ratio0 of a candidate that meets every row is {best.leakage['ratio0']:.3f} at tt_hot, against at most "
            f"{limit:g}, from {study.label(best.sizing)}."
        )
    lines += [
        "",
        f"The least ratio0 of any candidate of this attempt is {lowest.leakage['ratio0']:.3f}, from "
        f"{study.label(lowest.sizing)}, which {'meets every row' if lowest.qualified else 'misses ' + margin_text(lowest)}.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"study: record written to {path}", flush=True)


# Commands


def reference(arguments, limits: dict) -> int:
    table = load_table(arguments.table)
    base = table[study.SYMMETRIC]
    results = run("reference", reference_candidates(base), arguments.folder, limits, arguments.jobs)
    chosen = study.smallest(results)
    print(f"study: reference: smallest cell that meets every row is {study.label(chosen.sizing)}, {chosen.area_um2:.3f} um2")

    # Keep the reference's tables for the asymmetric step, which writes the guide's tables
    lines = [
        *margins_table(chosen, f"Worst value of each stability row for {study.label(chosen.sizing)}", leakage=False),
        *reference_table(results, chosen),
    ]
    (arguments.folder / REFERENCE_TABLES).write_text("\n".join(lines))
    if not arguments.write:
        return 0
    if base.status == "frozen":
        print(f"study: reference: {study.SYMMETRIC} is frozen in {arguments.table}, so the table is left as it is", file=sys.stderr)
        if study.same_sizes(base, chosen.sizing):
            return 0
        print(f"study: FAIL: the smallest cell is no longer the frozen {study.label(base)}", file=sys.stderr)
        return 1
    qualified = sum(result.qualified for result in results)
    reason = (
        f"smallest symmetric cell, by drawn area and then gate area, of the {qualified} of {len(results)} study candidates "
        "that meet the hold SNM, read SNM and write-trip rows at every corner, at the crossings and over 40 mismatch "
        "samples. Frozen, and never changed to improve a ratio"
    )
    table[study.SYMMETRIC] = study.with_name(chosen.sizing, study.SYMMETRIC, "frozen", reason)
    arguments.table.write_text(render_table(table))
    print(f"study: reference frozen in {arguments.table}")
    return 0


def asymmetric(arguments, limits: dict) -> int:
    table = load_table(arguments.table)
    frozen = table[study.SYMMETRIC]
    if frozen.status != "frozen":
        raise study.StudyError(f"{study.SYMMETRIC} is {frozen.status} in {arguments.table}; freeze the reference first")
    folder = arguments.folder
    reference_path = reference_netlist(frozen, folder)
    base = asymmetric_base(frozen, study.ASYMMETRIC)
    leak_limit = next(row for row in study.read_rows(limits, LEAKAGE_BENCHES) if row.name == "leak0_ratio").most

    # Sweep, then pair PDR with PGR at the best PUL, then try very long NMOS
    sweep = run("sweep", sweep_candidates(base), folder, limits, arguments.jobs, reference_path, True)
    best = best_of(sweep)
    if best is None:
        raise study.StudyError("no candidate of the sweep meets every stability row")
    pairings = run("pairings", pairing_candidates(base, best.sizing["PUL"].length), folder, limits, arguments.jobs, reference_path, True)
    best = best_of([*sweep, *pairings])
    long = run("long_nmos", long_candidates(best.sizing), folder, limits, arguments.jobs, reference_path, True)
    everything = [*sweep, *pairings, *long]
    chosen = study.least_leakage(everything)
    print(f"study: asymmetric: chosen {study.label(chosen.sizing)}, ratio0 {chosen.leakage['ratio0']:.3f}, ratio1 {chosen.leakage['ratio1']:.3f}")

    sections = [
        ("Chosen cell", margins_table(chosen, f"Worst value of each row for {study.label(chosen.sizing)}")),
        ("Average over the stored bits", bit_value_section(chosen)),
        ("First attempt, the sweep", asymmetric_table("Sweep candidates", sweep, chosen)),
        ("Second attempt, the PDR and PGR pairings", asymmetric_table("Pairing candidates", pairings, chosen)),
        ("Third attempt, very long NMOS", asymmetric_table("Long NMOS candidates", long, chosen)),
    ]
    write_tables(folder / "asymmetric_tables.rst", sections)
    if not arguments.write:
        return 0

    # Write the records, the tables and the chosen sizes
    record(RECORDS / "leak0_ratio_sweep.md", "leak0_ratio, first attempt: a sizing sweep within all rows",
           f"PUL length over {', '.join(f'{value:g}' for value in SWEEP_PULL_UP_LENGTHS)} um, PDR width over "
           f"{', '.join(f'{value:g}' for value in SWEEP_PULLDOWN_WIDTHS)} um and PGR length over "
           f"{', '.join(f'{value:g}' for value in SWEEP_ACCESS_LENGTHS)} um, the other devices at the reference's sizes.",
           sweep, leak_limit)
    record(RECORDS / "leak0_ratio_pairings.md", "leak0_ratio, second attempt: the PDR and PGR pairings",
           f"PDR width from {PAIRING_PULLDOWN_WIDTHS[0]:g} to {PAIRING_PULLDOWN_WIDTHS[-1]:g} um in 0.03 um steps, each with PGR "
           f"length over {', '.join(f'{value:g}' for value in PAIRING_ACCESS_LENGTHS)} um, at the sweep's best PUL length.",
           pairings, leak_limit)
    record(RECORDS / "leak0_ratio_long_nmos.md", "leak0_ratio, third attempt: a very long NMOS",
           f"PDR, PGL or both at gate lengths of {', '.join(f'{value:g}' for value in LONG_LENGTHS)} um, from the best cell "
           "of the first two attempts.",
           long, leak_limit)
    references = arguments.folder / REFERENCE_TABLES
    if not references.is_file():
        raise study.StudyError(f"{references} is missing; run the reference step first")
    write_tables(TABLES, [("Reference", references.read_text().splitlines()), *sections])
    qualified = sum(result.qualified for result in everything)
    reason = (
        f"least zero-state leakage ratio ({chosen.leakage['ratio0']:.3f} at tt_hot) of the {qualified} of {len(everything)} "
        "study candidates that meet every stability row at every corner, at the crossings and over 40 mismatch samples"
    )
    table[study.ASYMMETRIC] = study.with_name(chosen.sizing, study.ASYMMETRIC, "final", reason)
    arguments.table.write_text(render_table(table))
    print(f"study: {study.ASYMMETRIC} written to {arguments.table}")
    return 0


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Size the bit cells on the stability and leakage benches")
    parser.add_argument("cell", choices=("reference", "asymmetric"))
    parser.add_argument("--folder", type=Path, default=Path("build/study"))
    parser.add_argument("--table", type=Path, default=TABLE_PATH)
    parser.add_argument("--limits", type=Path, default=bench.LIMITS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--write", action="store_true", help="write the sizing table, the records and the doc tables")
    arguments = parser.parse_args(argv)
    try:
        limits = bench.read_limits(arguments.limits)
        command = reference if arguments.cell == "reference" else asymmetric
        return command(arguments, limits)
    except (study.StudyError, spice.SimulationError, SizingError) as error:
        print(f"study: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
