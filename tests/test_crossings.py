"""Stability benches at the crossings."""

import copy

import pytest

from conftest import REPO, load_script, schematic_netlists
from capsa import spice
from capsa.study import bench, stability

crossings = load_script("crossings")

LIMITS = REPO / bench.LIMITS
CORNER = crossings.CROSSINGS[0]


def locked() -> dict:
    """The least value of each figure in the locked limits file."""
    return crossings.figure_limits(bench.read_limits(LIMITS))


def figures(offset: float = 50.0) -> dict:
    """Every figure at its locked limit plus offset."""
    return {figure: limit + offset for figure, limit in locked().items()}


def butterfly_printout(values: dict) -> str:
    """What the butterfly bench prints for a bistable cell with the given SNMs."""
    lines = []
    for condition in stability.CONDITIONS:
        lines.append(f"{condition}_crossings = 3")
        for order, (q, qb) in enumerate(((0.0, 1200.0), (600.0, 600.0), (1200.0, 0.0)), 1):
            lines += [f"{condition}_cross{order}_q_mv = {q}", f"{condition}_cross{order}_qb_mv = {qb}"]
        for state in stability.STATES:
            name = f"{condition}_snm{state}_mv"
            lines.append(f"{name} = {values[f'butterfly.{name}']}")
    return "\n".join(lines) + "\n"


def write_printout(values: dict) -> str:
    """What the write-trip bench prints, leaving out each trip that is None."""
    lines = []
    for name in stability.WRITE_FIGURES:
        value = values[f"writetrip.{name}"]
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def canned(monkeypatch, values: dict) -> None:
    """Answer every bench run with the printout of the given figures."""

    def run_bench(netlists, corner, folder, path):
        return butterfly_printout(values) if path == stability.BUTTERFLY else write_printout(values)

    monkeypatch.setattr(stability, "run_bench", run_bench)


def arguments(tmp_path, netlists=None) -> list[str]:
    return [
        str(netlists or tmp_path),
        "--folder",
        str(tmp_path / "runs"),
        "--table",
        str(tmp_path / "table.rst"),
        "--limits",
        str(LIMITS),
    ]


def test_locked_limits_hold_every_figure():
    limits = locked()
    print(f"crossings test: limits {limits}")
    assert set(limits) == set(crossings.FIGURES)
    assert all(limit > 0 for limit in limits.values())


@pytest.mark.parametrize("figure", crossings.FIGURES)
def test_figure_just_below_its_limit_fails(figure):
    values = figures()
    values[figure] = locked()[figure] - 0.01
    cases = crossings.judge(CORNER, values, locked())
    assert [(case.figure, case.verdict) for case in cases if case.verdict != crossings.MET] == [(figure, "missed")]


@pytest.mark.parametrize("offset", [0.0, 0.01])
def test_figure_at_or_just_above_its_limit_passes(offset):
    cases = crossings.judge(CORNER, figures(offset), locked())
    assert len(cases) == len(crossings.FIGURES)
    assert all(case.verdict == crossings.MET for case in cases)


@pytest.mark.parametrize("figure", crossings.WRITE_FIGURES)
def test_missing_write_trip_fails(figure):
    values = figures()
    values[figure] = None
    cases = crossings.judge(CORNER, values, locked())
    assert [(case.figure, case.verdict) for case in cases if case.verdict != crossings.MET] == [(figure, "not written")]


def test_write_trip_the_bench_did_not_print_is_not_written():
    values = figures()
    values["writetrip.trip_blb_mv"] = None
    trips = crossings.named(stability.read_writetrip(write_printout(values)))
    assert trips["writetrip.trip_blb_mv"] is None
    assert trips["writetrip.trip_bl_mv"] == values["writetrip.trip_bl_mv"]


def test_figure_missing_from_the_bench_fails():
    values = figures()
    del values["butterfly.read_snm1_mv"]
    with pytest.raises(crossings.CrossingError, match="read_snm1_mv is missing"):
        crossings.judge(CORNER, values, locked())


def test_limit_comes_from_the_row_without_samples_in_either_order():
    limits = bench.read_limits(LIMITS)
    rows = [row for row in limits["spec"] if row.get("figure") == "butterfly.read_snm1_mv"]
    plain = next(row for row in rows if "samples" not in row)
    sampled = {**plain, "name": "read_snm1_sampled", "min": plain["min"] + 40, "samples": 40}
    others = [row for row in limits["spec"] if row.get("figure") != "butterfly.read_snm1_mv"]
    for order in ([plain, sampled], [sampled, plain]):
        least = crossings.figure_limits({"spec": others + order})
        assert least["butterfly.read_snm1_mv"] == plain["min"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        bench.read_limits(tmp_path / "absent.toml")
    assert crossings.main([*arguments(tmp_path), "--limits", str(tmp_path / "absent.toml")]) == 1
    assert not (tmp_path / "table.rst").exists()


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[spec]]\nname = "read_snm0\nmin = 120\n')
    with pytest.raises(spice.SimulationError, match="can't be read"):
        bench.read_limits(path)
    assert crossings.main([*arguments(tmp_path), "--limits", str(path)]) == 1
    assert not (tmp_path / "table.rst").exists()


@pytest.mark.parametrize("change", ["no_row", "second_row", "string_min", "no_min", "no_spec"])
def test_limits_without_one_numeric_row_fail(change):
    limits = copy.deepcopy(bench.read_limits(LIMITS))
    row = next(row for row in limits["spec"] if row.get("figure") == "writetrip.trip_bl_mv" and "samples" not in row)
    if change == "no_row":
        limits["spec"].remove(row)
    elif change == "second_row":
        limits["spec"].append({**row, "name": "write_trip_bl_again"})
    elif change == "string_min":
        row["min"] = "150"
    elif change == "no_min":
        del row["min"]
    else:
        del limits["spec"]
    with pytest.raises(crossings.CrossingError):
        crossings.figure_limits(limits)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert crossings.main(arguments(tmp_path)) == 1
    assert "bitcell_asym.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_bench_that_printed_too_little_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stability, "run_bench", lambda netlists, corner, folder, path: "hold_crossings = 3\n")
    assert crossings.main(arguments(tmp_path)) == 1
    assert not (tmp_path / "table.rst").exists()


def test_failing_case_still_writes_the_table(tmp_path, monkeypatch):
    values = figures()
    values["writetrip.trip_bl_mv"] = None
    values["butterfly.hold_snm1_mv"] = locked()["butterfly.hold_snm1_mv"] - 1.0
    canned(monkeypatch, values)
    assert crossings.main(arguments(tmp_path)) == 1
    text = (tmp_path / "table.rst").read_text()
    assert text.count("- not written") == len(crossings.CROSSINGS)
    assert text.count("- missed") == len(crossings.CROSSINGS)


def test_table_is_rewritten_identically(tmp_path, monkeypatch):
    canned(monkeypatch, figures(12.345))
    path = tmp_path / "table.rst"
    assert crossings.main(arguments(tmp_path)) == 0
    first = path.read_bytes()
    path.write_text("stale\n")
    assert crossings.main(arguments(tmp_path)) == 0
    assert path.read_bytes() == first
    assert first.startswith(b".. Generated by scripts/crossings.py (make crossings)")


def test_run_on_the_schematic_cell(tmp_path, monkeypatch):
    # Run both benches at every crossing on the committed schematic view
    monkeypatch.chdir(REPO)
    netlists = schematic_netlists(tmp_path)
    print("crossings test: schematic cell at every crossing")
    status = crossings.main(arguments(tmp_path, netlists))

    # Check one row per crossing and figure, and an exit status that follows the verdicts
    rows = (tmp_path / "table.rst").read_text().split("\n   * - ")[2:]
    verdicts = [row.splitlines()[-1].removeprefix("     - ") for row in rows]
    assert len(verdicts) == len(crossings.CROSSINGS) * len(crossings.FIGURES)
    assert set(verdicts) <= {crossings.MET, crossings.MISSED, crossings.NOT_WRITTEN}
    assert status == (0 if set(verdicts) == {crossings.MET} else 1)
    for corner in crossings.CROSSINGS:
        assert (tmp_path / "runs" / corner.name / "butterfly" / "butterfly.log").is_file()
        assert (tmp_path / "runs" / corner.name / "writetrip" / "writetrip.log").is_file()
