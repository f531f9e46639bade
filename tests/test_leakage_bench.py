"""Leakage bench on the schematic cells."""

import re

import pytest

from conftest import REPO
from capsa import spice
from capsa.study import bench, leakage_bench

DECK = REPO / "benches" / "leakage.sp"
NETLISTS = [REPO / "views" / "bitcell_asym.spice", REPO / "views" / "bitcell_sym.spice"]
CORNER = bench.read_corner("tt_hot", REPO / "signoff" / "sram.limits.toml")


def edited(folder, pattern: str, replacement: str, count: int):
    """A copy of the bench with one kind of line changed, exactly count times."""
    text, changed = re.subn(pattern, replacement, DECK.read_text(), flags=re.MULTILINE)
    assert changed == count, f"{pattern} matched {changed} lines, not {count}"
    path = folder / "leakage.sp"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def standby(tmp_path_factory):
    print("leakage bench: schematic cells at tt_hot")
    return leakage_bench.run(NETLISTS, CORNER, tmp_path_factory.mktemp("standby"), DECK)


def test_ratios_are_the_quotients_of_the_printed_leakage(standby):
    assert standby["ratio0"] == pytest.approx(standby["leak0_asym_pa"] / standby["leak0_sym_pa"], rel=1e-5)
    assert standby["ratio1"] == pytest.approx(standby["leak1_asym_pa"] / standby["leak1_sym_pa"], rel=1e-5)
    assert standby["ratio0_bllow"] == pytest.approx(standby["leak0_bllow_asym_pa"] / standby["leak0_bllow_sym_pa"], rel=1e-5)


def test_every_figure_is_a_leakage_of_picoamperes(standby):
    for name in leakage_bench.LEAKAGE_FIGURES:
        assert 1 < standby[name] < 10000, name


def test_grounded_bit_line_raises_the_zero_state_ratio(standby, tmp_path):
    # Ground BLB of the standby instances, so that PGR carries the supply in the zero state
    bench = edited(tmp_path, r"^(v(asym|sym)_(zero|one)_blb \S+ 0) \{vdd\}$", r"\1 0", 4)

    # Print beside it the ratio of signed source currents, which the grounded source cancels
    text = bench.read_text()
    signed = [
        "  let signed_asym = -i(vasym_zero_vdd) - i(vasym_zero_bl) - i(vasym_zero_blb)",
        "  let signed_sym = -i(vsym_zero_vdd) - i(vsym_zero_bl) - i(vsym_zero_blb)",
        "  let signed_ratio0 = signed_asym/signed_sym",
        "  print signed_ratio0",
    ]
    assert text.count("  print ratio0 ratio1\n") == 1
    bench.write_text(text.replace("  print ratio0 ratio1\n", "  print ratio0 ratio1\n" + "\n".join(signed) + "\n"))

    print("leakage bench: BLB grounded on the standby instances")
    output = spice.run(leakage_bench.deck(NETLISTS, CORNER, bench), tmp_path / "run", "leakage")
    grounded = spice.values(output, ["ratio0", "leak0_asym_pa", "signed_ratio0"])
    print(f"leakage bench: ratio0 {standby['ratio0']:.4g} in standby, {grounded['ratio0']:.4g} with BLB grounded, {grounded['signed_ratio0']:.4g} from signed currents")
    assert grounded["ratio0"] > 1.5 * standby["ratio0"]
    assert grounded["leak0_asym_pa"] > standby["leak0_asym_pa"]
    assert grounded["signed_ratio0"] == pytest.approx(standby["ratio0"], rel=0.02)


def test_bl_low_figure_is_apart_from_the_standby_ratio(standby):
    assert standby["ratio0_bllow"] != pytest.approx(standby["ratio0"], rel=0.01)
    for cell in ("asym", "sym"):
        assert standby[f"leak0_bllow_{cell}_pa"] < standby[f"leak0_{cell}_pa"]
        assert standby[f"leak1_bllow_{cell}_pa"] > standby[f"leak1_{cell}_pa"]


def test_bl_low_instances_do_not_feed_the_standby_ratio(standby, tmp_path):
    # Raise BL of the BL-low instances back to VDD; the standby figures must not move
    bench = edited(tmp_path, r"^(v(asym|sym)_(zero|one)_bllow_bl \S+ 0) 0$", r"\1 {vdd}", 4)
    raised = leakage_bench.run(NETLISTS, CORNER, tmp_path / "run", bench)
    assert raised["ratio0"] == pytest.approx(standby["ratio0"], rel=1e-6)
    assert raised["ratio0_bllow"] == pytest.approx(standby["ratio0"], rel=1e-3)


def test_cell_that_loses_its_state_prints_no_figure(tmp_path):
    # Guide the zero-state asymmetric instance into the one state
    bench = edited(tmp_path, r"^(\.(nodeset|ic)) v\(xasym_zero\.q\)=0 v\(xasym_zero\.qb\)=\{vdd\}", r"\1 v(xasym_zero.q)={vdd} v(xasym_zero.qb)=0", 2)
    with pytest.raises(spice.SimulationError, match="not printed"):
        leakage_bench.run(NETLISTS, CORNER, tmp_path / "run", bench)


def test_cell_that_flips_in_the_transient_prints_no_average(tmp_path):
    # Start the transient from uic, where every node that .ic doesn't set starts at ground
    bench = edited(tmp_path, r"^tran 10n 2u$", "tran 10n 2u uic", 1)
    extracted_like = tmp_path / "bitcell_sym.spice"

    # Split Q and QB of the symmetric cell into two pieces, as an extracted netlist does
    text = NETLISTS[1].read_text()
    text = text.replace("XPUL Q QB", "XPUL Q__piece QB__piece").replace(".ends", "RQ Q Q__piece 20\nRQB QB QB__piece 20\n.ends")
    extracted_like.write_text(text)
    print("leakage bench: transient from uic on split storage nodes")
    with pytest.raises(spice.SimulationError, match="tran_pa was not printed"):
        leakage_bench.run([NETLISTS[0], extracted_like], CORNER, tmp_path / "run", bench)


def test_missing_netlist_or_bench_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        leakage_bench.run([tmp_path / "absent.spice"], CORNER, tmp_path / "run", DECK)
    with pytest.raises(spice.SimulationError, match="missing"):
        leakage_bench.run(NETLISTS, CORNER, tmp_path / "run", tmp_path / "absent.sp")


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="no corner"):
        bench.read_corner("nokit_hot", REPO / "signoff" / "sram.limits.toml")
