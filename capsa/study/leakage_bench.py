"""Own runs of the leakage bench."""

from pathlib import Path

from capsa import spice
from capsa.study.bench import Corner, deck as bench_deck

# Paths from the project's root, where make and the scripts run
DECK = Path("benches/leakage.sp")

# Cell, state and bias of each operating-point figure, each with a transient average beside it
CELL_FIGURES = {
    "leak0_asym_pa": ("bitcell_asym", "zero", "standby"),
    "leak1_asym_pa": ("bitcell_asym", "one", "standby"),
    "leak0_sym_pa": ("bitcell_sym", "zero", "standby"),
    "leak1_sym_pa": ("bitcell_sym", "one", "standby"),
    "leak0_peer_pa": ("kit_size_peer", "zero", "standby"),
    "leak1_peer_pa": ("kit_size_peer", "one", "standby"),
    "leak0_bllow_asym_pa": ("bitcell_asym", "zero", "bl_low"),
    "leak1_bllow_asym_pa": ("bitcell_asym", "one", "bl_low"),
    "leak0_bllow_sym_pa": ("bitcell_sym", "zero", "bl_low"),
    "leak1_bllow_sym_pa": ("bitcell_sym", "one", "bl_low"),
}
LEAKAGE_FIGURES = tuple(CELL_FIGURES)

# Numerator and denominator figure of each ratio
RATIOS = {
    "ratio0": ("leak0_asym_pa", "leak0_sym_pa"),
    "ratio1": ("leak1_asym_pa", "leak1_sym_pa"),
    "ratio0_peer": ("leak0_asym_pa", "leak0_peer_pa"),
    "ratio1_peer": ("leak1_asym_pa", "leak1_peer_pa"),
    "ratio0_bllow": ("leak0_bllow_asym_pa", "leak0_bllow_sym_pa"),
    "ratio1_bllow": ("leak1_bllow_asym_pa", "leak1_bllow_sym_pa"),
}


def transient_name(figure: str) -> str:
    """Name of the transient average of an operating-point figure."""
    return figure.removesuffix("_pa") + "_tran_pa"


def deck(netlists: list[Path], corner: Corner, bench: Path = DECK) -> str:
    """The leakage bench with the models, corner and cells that signoff would supply."""
    return bench_deck(netlists, corner, bench)


def run(netlists: list[Path], corner: Corner, folder: Path, bench: Path = DECK) -> dict:
    """Every figure of one run of the bench."""
    output = spice.run(deck(netlists, corner, bench), folder, "leakage")
    names = [*LEAKAGE_FIGURES, *RATIOS, *(transient_name(figure) for figure in LEAKAGE_FIGURES)]
    return spice.values(output, names)
