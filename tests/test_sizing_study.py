"""Sizing study of the bit cells."""

import copy

import pytest

from conftest import REPO, load_script
from capsa import spice
from capsa.cells.table import SizingError, load_table, quoted, render_table
from capsa.study import bench, study

sizing_study = load_script("sizing_study")

LIMITS = REPO / bench.LIMITS


def limits() -> dict:
    return bench.read_limits(LIMITS)


def stability_rows() -> list:
    return study.read_rows(limits(), ("butterfly", "writetrip"))


def all_figures(rows: list, value: float | None = None, offset: float = 50.0) -> dict:
    """Figures at every corner, crossing and sample, each at its row's limit plus offset."""
    corners = study.read_corners(limits())
    points = study.nominal_points(rows, corners) + study.sample_points(rows, corners)
    least = {row.figure: row.least for row in rows if not row.samples}
    return {point.name: {figure: least[figure] + offset if value is None else value for figure in least} for point in points}


def result(area: float, ratio0: float = 0.7, ratio1: float = 1.0, qualified: bool = True, pdr: float = 0.2):
    """A judged candidate with the given area and ratios."""
    sizing = study.resized(load_table()["bitcell_asym"], {"PDR": (pdr, 0.13)})
    verdict = study.Verdict("read_snm1", 120.0, None, 150.0 if qualified else 110.0, "ff")
    return study.Result(sizing, area, [verdict], sampled=True, leakage={"ratio0": ratio0, "ratio1": ratio1})


# Rows and corners


def test_locked_rows_are_read():
    rows = stability_rows()
    assert len(rows) == 12
    assert {row.bench for row in rows} == {"butterfly", "writetrip"}
    hold = next(row for row in rows if row.name == "hold_snm0")
    assert "ss_slow" not in hold.corners and hold.least == 300
    assert next(row for row in rows if row.name == "read_snm1_mc").samples == 40
    leakage = study.read_rows(limits(), ("leakage",))
    assert [(row.name, row.most) for row in leakage] == [("leak0_ratio", 0.5), ("leak1_ratio", 1.2)]


def test_points_cover_every_corner_crossing_and_sample():
    rows = stability_rows()
    corners = study.read_corners(limits())
    nominal = [point.name for point in study.nominal_points(rows, corners)]
    assert nominal == ["tt", "ff", "ss", "fs", "sf", "tt_hot", "ss_slow", "ss_1v08_m40", "ff_1v08_85", "ff_1v32_m40"]
    samples = study.sample_points(rows, corners)
    assert [point.seed for point in samples] == list(range(1, 41))
    assert samples[0].name == "tt_sample_1" and samples[0].process == "tt"


@pytest.mark.parametrize(
    "change, phrase",
    [
        ({"min": 1, "max": 2}, "exactly one of min and max"),
        ({"min": None}, "exactly one of min and max"),
        ({"min": "many"}, "not a number"),
        ({"min": float("nan")}, "not a number"),
        ({"samples": 2.5}, "whole number"),
        ({"corners": ["nokit_corner"]}, "unknown corners"),
    ],
)
def test_garbled_row_fails(change, phrase):
    data = copy.deepcopy(limits())
    row = next(entry for entry in data["spec"] if entry["name"] == "read_snm1")
    for key, value in change.items():
        if value is None:
            row.pop(key)
        else:
            row[key] = value
    with pytest.raises(study.StudyError, match=phrase):
        study.read_rows(data, ("butterfly",))


def test_limits_without_rows_or_corners_fail():
    with pytest.raises(study.StudyError, match="no list of spec rows"):
        study.read_rows({"corner": limits()["corner"]}, ("butterfly",))
    with pytest.raises(study.StudyError, match="no corner"):
        study.read_rows({"spec": limits()["spec"]}, ("butterfly",))
    with pytest.raises(study.StudyError, match="no row of the benches"):
        study.read_rows(limits(), ("nokit_bench",))


def test_mismatch_deck_names_the_seed(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    text = bench.deck([], bench.sample(bench.read_corner("tt", LIMITS), 7), deck)
    assert "mos_tt_mismatch" in text and ".option seed=7" in text
    assert "mos_tt\n" not in text
    for seed in (0, -1, 1.5, True):
        with pytest.raises(spice.SimulationError, match="seed"):
            bench.sample(bench.read_corner("tt", LIMITS), seed)


# Verdicts


@pytest.mark.parametrize("order", [("ff", "fs"), ("fs", "ff")])
def test_worst_of_a_min_row_is_the_least_in_either_order(order):
    row = next(row for row in stability_rows() if row.name == "read_snm1")
    values = dict(zip(order, (130.0, 125.0)))
    assert study.worst(row, values) == (125.0, order[1])


@pytest.mark.parametrize("order", [(0.6, 0.8), (0.8, 0.6)])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(order):
    row = study.read_rows(limits(), ("leakage",))[0]
    values = dict(zip(("tt_hot", "tt"), order))
    assert study.worst(row, values)[0] == 0.8


@pytest.mark.parametrize("order", [("ff", "fs"), ("fs", "ff")])
@pytest.mark.parametrize("values", [(125.0, 125.0), (125.0004, 124.9996)])
def test_tie_of_a_min_row_goes_to_the_first_corner_in_either_order(order, values):
    row = next(row for row in stability_rows() if row.name == "read_snm1")
    first, second = sorted(order, key=row.corners.index)
    given = {first: values[0], second: values[1]}
    print(f"study: {first} {values[0]} against {second} {values[1]}")
    assert study.worst(row, {name: given[name] for name in order})[1] == first


@pytest.mark.parametrize("order", [("ff", "fs"), ("fs", "ff")])
def test_values_further_apart_than_the_resolution_pick_the_least_in_either_order(order):
    row = next(row for row in stability_rows() if row.name == "read_snm1")
    first, second = sorted(order, key=row.corners.index)
    given = {first: 125.002, second: 124.998}
    assert study.worst(row, {name: given[name] for name in order})[1] == second


@pytest.mark.parametrize("order", [("tt_hot", "tt"), ("tt", "tt_hot")])
def test_tie_of_a_max_row_goes_to_the_first_corner_in_either_order(order):
    row = study.read_rows(limits(), ("leakage",))[0]
    names = [name for name in row.corners if name in order] or sorted(order)
    assert study.worst(row, {name: 0.8 for name in order})[1] == names[0]


def test_value_not_printed_is_the_worst():
    row = next(row for row in stability_rows() if row.name == "write_trip_bl")
    assert study.worst(row, {"tt": 400.0, "ss": None}) == (None, "ss")
    with pytest.raises(study.StudyError, match="no values"):
        study.worst(row, {})


def test_every_row_met_just_inside_its_limit():
    rows = stability_rows()
    verdicts = study.judge(rows, all_figures(rows, offset=0.001))
    assert len(verdicts) == 12 + 6
    assert all(verdict.met for verdict in verdicts)


@pytest.mark.parametrize("figure", ["hold_snm1_mv", "read_snm1_mv", "trip_blb_mv"])
def test_value_just_past_a_limit_misses_its_rows(figure):
    rows = stability_rows()
    figures = all_figures(rows)
    least = next(row.least for row in rows if row.figure == figure)
    figures["ff"][figure] = least - 0.001
    figures["tt_sample_17"][figure] = least - 0.001
    figures["ff_1v08_85"][figure] = least - 0.001
    missed = sorted(verdict.row for verdict in study.judge(rows, figures) if not verdict.met)
    stem = next(row.name for row in rows if row.figure == figure and not row.samples)
    assert missed == sorted([stem, f"{stem}_mc", f"{figure} at the crossings"])


def test_missing_point_fails():
    rows = stability_rows()
    figures = all_figures(rows)
    del figures["tt_sample_40"]
    with pytest.raises(study.StudyError, match="tt_sample_40"):
        study.judge(rows, figures)


def test_margin_of_max_and_min_rows():
    assert study.Verdict("leak0_ratio", None, 0.5, 0.7, "tt_hot").margin == pytest.approx(-0.2)
    assert study.Verdict("read_snm1", 120.0, None, 130.0, "ff").margin == pytest.approx(10.0)
    assert not study.Verdict("write_trip_bl", 150.0, None, None, "ss").met


# Candidates and choices


def test_fault_changes():
    sizing = load_table()["bitcell_asym"]
    narrow = study.weak_pulldown_narrow(sizing)
    assert narrow["PDR"].width == sizing["PGR"].width and narrow["PDR"].length == sizing["PDR"].length
    short = study.weak_access_min_length(study.resized(sizing, {"PGL": (0.15, 0.5)}))
    assert short["PGL"].length == pytest.approx(0.13)
    assert study.same_sizes(study.weak_access_min_length(sizing), sizing) == (sizing["PGL"].length == 0.13)


def test_resize_of_an_unknown_device_fails():
    with pytest.raises(study.StudyError, match="no device PGX"):
        study.resized(load_table()["bitcell_asym"], {"PGX": (0.15, 0.13)})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_picks_least_area_then_gate_area_in_either_order(order):
    small, large = result(5.0, pdr=0.25), result(5.5, pdr=0.15)
    pair = [small, large]
    assert study.smallest([pair[index] for index in order]) is small
    narrow, wide = result(5.0, pdr=0.15), result(5.0, pdr=0.25)
    pair = [narrow, wide]
    assert study.smallest([pair[index] for index in order]) is narrow


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_leakage_picks_ratio0_then_ratio1_in_either_order(order):
    low, high = result(6.0, ratio0=0.69), result(5.0, ratio0=0.71)
    pair = [low, high]
    assert study.least_leakage([pair[index] for index in order]) is low
    first, second = result(6.0, ratio0=0.7001, ratio1=1.1), result(6.0, ratio0=0.6999, ratio1=1.3)
    pair = [first, second]
    assert study.least_leakage([pair[index] for index in order]) is first


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_candidates_go_by_label_in_either_order(order):
    narrow, wide = result(5.0, ratio0=0.7, pdr=0.15), result(5.0, ratio0=0.7, pdr=0.25)
    narrow.sizing = study.resized(narrow.sizing, {"PGR": (0.15, 0.2)})
    wide.sizing = study.resized(wide.sizing, {"PDR": (0.15, 0.13), "PGR": (0.15, 0.3)})
    first = min((narrow, wide), key=lambda candidate: study.label(candidate.sizing))
    pair = [narrow, wide]
    print(f"study: {study.label(narrow.sizing)} against {study.label(wide.sizing)}")
    assert study.smallest([pair[index] for index in order]) is first
    assert study.least_leakage([pair[index] for index in order]) is first


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("margins, apart", [((5.0, 5.0), False), ((5.0004, 4.9996), False), ((5.002, 4.998), True)])
def test_least_margin_ties_go_to_the_row_order_in_either_order(order, margins, apart):
    rows = [study.Verdict("read_snm0", 120.0, None, 120.0 + margins[0], "ff"),
            study.Verdict("read_snm1", 120.0, None, 120.0 + margins[1], "ff")]
    candidate = result(5.0)
    candidate.verdicts = [rows[index] for index in order]
    expected = "read_snm1" if apart else candidate.verdicts[0].row
    assert sizing_study.least_margin(candidate).row == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_record_names_the_lowest_by_label_on_a_tie(order, tmp_path):
    narrow, wide = result(5.0, 0.6, qualified=False, pdr=0.15), result(5.0, 0.6, qualified=False, pdr=0.25)
    first = min((narrow, wide), key=lambda candidate: study.label(candidate.sizing))
    pair = [narrow, wide]
    path = tmp_path / "record.md"
    sizing_study.record(path, "leak0_ratio, test attempt", "Two candidates.", [pair[index] for index in order], 0.5)
    assert f"is 0.600, from {study.label(first.sizing)}" in path.read_text()


def test_choices_ignore_candidates_that_miss_a_row():
    good, bad = result(6.0, ratio0=0.8), result(5.0, ratio0=0.6, qualified=False)
    assert study.least_leakage([bad, good]) is good
    assert study.smallest([bad, good]) is good
    with pytest.raises(study.StudyError, match="no candidate"):
        study.least_leakage([bad])
    with pytest.raises(study.StudyError, match="no candidate"):
        study.smallest([bad])


def test_candidate_without_samples_or_ratios_does_not_count():
    unsampled = result(5.0)
    unsampled.sampled = False
    assert not unsampled.qualified
    unmeasured = result(5.0)
    unmeasured.leakage = {}
    with pytest.raises(study.StudyError, match="no leakage ratios"):
        study.least_leakage([unmeasured])


def test_grids():
    table = load_table()
    reference = sizing_study.reference_candidates(table["bitcell_sym"])
    assert len(reference) == len(sizing_study.REFERENCE_PULLDOWN_WIDTHS) * len(sizing_study.REFERENCE_ACCESS_LENGTHS)
    assert all(sizing["PDL"] == sizing["PDR"] and sizing["PGL"] == sizing["PGR"] for sizing in reference)
    base = sizing_study.asymmetric_base(table["bitcell_sym"], "bitcell_asym")
    sweep = sizing_study.sweep_candidates(base)
    assert {sizing["PDR"].width for sizing in sweep} == set(sizing_study.SWEEP_PULLDOWN_WIDTHS)
    assert all(sizing["PDL"] == base["PDL"] and sizing["PUR"] == base["PUR"] for sizing in sweep)
    long = sizing_study.long_candidates(base)
    assert {sizing["PDR"].length for sizing in long} | {sizing["PGL"].length for sizing in long} >= {5.0, 10.0}


# Netlists and the table


def test_slot_renames_the_subcircuit(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt bitcell_sym BL BLB WL VDD VSS\nX0 a b c d sg13_lv_nmos\n.ends bitcell_sym\n")
    text = study.in_slot(source, "bitcell_asym", tmp_path / "slot").read_text()
    assert ".subckt bitcell_asym BL" in text and ".ends bitcell_asym" in text and "bitcell_sym" not in text
    source.write_text(".subckt one A\n.ends one\n.subckt two A\n.ends two\n")
    with pytest.raises(study.StudyError, match="2 subcircuits"):
        study.in_slot(source, "bitcell_asym", tmp_path / "slot")


def test_table_renders_and_reads_back(tmp_path):
    table = load_table()
    path = tmp_path / "table.toml"
    path.write_text(render_table(table))
    assert load_table(path) == table
    assert "Generated by scripts/sizing_study.py" in path.read_text()
    with pytest.raises(SizingError, match="quote"):
        quoted('a "quoted" reason')


@pytest.mark.parametrize("trailing", [[], [""], ["", "  "]])
def test_tables_close_each_section_with_one_blank_line(tmp_path, trailing):
    path = tmp_path / "tables.rst"
    body = [".. csv-table:: Values", '   :header: "A"', "", '   "1"']
    sizing_study.write_tables(path, [("First", [*body, *trailing]), ("Second", body)])
    lines = path.read_text().split("\n")
    second = lines.index("Second")
    assert lines[second - 2:second] == ['   "1"', ""]
    assert lines[-2:] == ['   "1"', ""]


def test_record_of_an_attempt(tmp_path):
    path = tmp_path / "record.md"
    sizing_study.record(path, "leak0_ratio, test attempt", "Two candidates.", [result(5.0, 0.7), result(5.0, 0.6, qualified=False)], 0.5)
    text = path.read_text()
    assert "least ratio0 of a candidate that meets every row is 0.700" in text
    assert "least ratio0 of any candidate of this attempt is 0.600" in text and "misses read_snm1 110.0 at ff" in text
    sizing_study.record(path, "leak0_ratio, test attempt", "One candidate.", [result(5.0, 0.6, qualified=False)], 0.5)
    assert "quotes no ratio" in path.read_text()


# Commands


def test_asymmetric_step_needs_a_frozen_reference(tmp_path, capsys):
    table = load_table()
    table["bitcell_sym"] = study.with_name(table["bitcell_sym"], "bitcell_sym", "provisional", "not frozen")
    path = tmp_path / "table.toml"
    path.write_text(render_table(table))
    assert sizing_study.main(["asymmetric", "--table", str(path), "--folder", str(tmp_path / "study")]) == 1
    assert "freeze the reference first" in capsys.readouterr().err


def test_missing_limits_or_table_fail(tmp_path, capsys):
    assert sizing_study.main(["reference", "--limits", str(tmp_path / "absent.toml")]) == 1
    assert "missing" in capsys.readouterr().err
    assert sizing_study.main(["asymmetric", "--table", str(tmp_path / "absent.toml")]) == 1
    assert "missing" in capsys.readouterr().err


# Records of the leakage row


RECORDS = REPO / "signoff" / "out_of_reach"


def test_leakage_row_has_three_different_records():
    print(f"study test: reading the records in {RECORDS}")
    records = sorted(RECORDS.glob("leak0_ratio_*.md"))
    assert [path.stem for path in records] == ["leak0_ratio_long_nmos", "leak0_ratio_pairings", "leak0_ratio_sweep"]
    texts = [path.read_text() for path in records]
    assert len(set(texts)) == 3
    for text in texts:
        assert text.startswith("# leak0_ratio, ")
        assert "Generated by scripts/sizing_study.py" in text
        assert "candidates were extracted and run" in text and "The least ratio0 of any candidate" in text


# One run


def test_extracted_candidate_runs_at_one_corner(tmp_path):
    print("study test: extracting the committed reference and running both benches at tt")
    sizing = load_table()["bitcell_sym"]
    netlist = study.extract(sizing, tmp_path / "candidate")
    slot = study.in_slot(netlist, study.ASYMMETRIC, tmp_path / "slot")
    figures = study.stability_figures(slot, study.read_corners(limits())["tt"], tmp_path / "runs")
    assert set(figures) == {"hold_snm0_mv", "hold_snm1_mv", "read_snm0_mv", "read_snm1_mv", "trip_bl_mv", "trip_blb_mv"}

    # Equal sides of a symmetric cell give equal figures in both states
    assert figures["read_snm0_mv"] == pytest.approx(figures["read_snm1_mv"], abs=5.0)


# Average over the stored bits


def test_break_even_of_the_chosen_cell_is_about_ninety_percent():
    fraction = study.break_even(0.753, 3.15)
    print(f"study: break-even at {fraction:.4f} zeros")
    assert fraction == pytest.approx((3.15 - 1) / (3.15 - 0.753))
    assert 0.89 < fraction < 0.91
    assert study.break_even_text(0.753, 3.15) == "when more than 89.7% of its bits hold a zero"


@pytest.mark.parametrize("ratios", [(3.15, 0.753), (0.753, 6.3), (1.506, 3.15), (0.3765, 3.15)])
def test_swapped_or_doubled_ratio_moves_the_break_even(ratios):
    fraction = study.break_even(*ratios)
    print(f"study: ratios {ratios} break even at {fraction:.4f}")
    assert not 0.89 < fraction < 0.91
    assert study.break_even_text(*ratios) != study.break_even_text(0.753, 3.15)


def test_break_even_outside_the_fractions_reads_as_every_or_no_fraction():
    assert study.break_even_text(1.506, 3.15) == "at no fraction of zeros"
    assert study.break_even_text(0.5, 0.9) == "at every fraction of zeros"
    assert study.break_even_text(3.15, 1.2) == "at no fraction of zeros"
    assert study.break_even_text(0.9, 0.5) == "at every fraction of zeros"
    assert study.break_even_text(3.15, 0.753) == "when fewer than 10.3% of its bits hold a zero"


def test_average_ends_at_each_state():
    assert study.average_ratio(0.753, 3.15, 1.0) == pytest.approx(0.753)
    assert study.average_ratio(0.753, 3.15, 0.0) == pytest.approx(3.15)
    assert study.average_ratio(0.753, 3.15, 0.8) == pytest.approx(0.8 * 0.753 + 0.2 * 3.15)
    assert study.average_ratio(0.753, 3.15, study.break_even(0.753, 3.15)) == pytest.approx(1.0)


@pytest.mark.parametrize("ratios", [(0.0, 3.15), (-0.7, 3.15), (float("nan"), 3.15), ("0.753", 3.15), (0.753, None), (1.0, 1.0)])
def test_garbled_ratios_fail(ratios):
    with pytest.raises(study.StudyError):
        study.break_even(*ratios)


@pytest.mark.parametrize("zeros", [-0.01, 1.01, None, True])
def test_fraction_outside_zero_to_one_fails(zeros):
    with pytest.raises(study.StudyError, match="fraction"):
        study.average_ratio(0.753, 3.15, zeros)


def test_bit_value_section_quotes_both_cells():
    chosen = result(10.5, ratio0=0.753, ratio1=3.15)
    chosen.leakage |= {"leak0_sym_pa": 163.0, "leak1_sym_pa": 163.0, "leak0_asym_pa": 122.7, "leak1_asym_pa": 513.5}
    text = "\n".join(sizing_study.bit_value_section(chosen))
    assert "when more than 89.7% of its bits hold a zero" in text
    assert "1.232 at 80% zeros" in text and "1.712 at 60% zeros" in text
    assert '"bitcell_sym", "163.0", "163.0", "163.0", "163.0"' in text
    assert '"bitcell_asym", "122.7", "513.5", "200.9", "279.0"' in text
