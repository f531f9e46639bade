"""Decks and runs of the timing-line study."""

import pytest

from conftest import load_script

study = load_script("timing_line_study")


def test_slow_deck_times_the_timing_column_and_fast_deck_the_reference_column():
    assert "when v(blb17)=level50_row0" in study.derive("slow")
    assert "when v(bl16)=level50_row0" in study.derive("fast")


def test_measures_sit_inside_the_control_block():
    text = study.derive("slow")
    assert text.index("print timing70_row15_ps") < text.index(".endc")


def test_deck_without_the_line_fails():
    with pytest.raises(study.StudyError, match="no line blb17"):
        study.derive("slow", "title\nxtile bl16 vdd sram16_trial\n.control\n.endc\n")


def test_deck_without_a_control_block_fails():
    with pytest.raises(study.StudyError, match=".endc"):
        study.derive("slow", "title\nxtile blb17 vdd sram16_trial\n")


def stand_in_run(tmp_path, monkeypatch, names: list[str] | None) -> None:
    """Point the study at tmp_path and leave a run log that prints names, or none."""
    monkeypatch.setattr(study, "REPO", tmp_path)
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    if names is None:
        return
    log = tmp_path / "slow_tt" / "spec" / "timingstudy" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(names)))


def test_run_without_its_log_fails(tmp_path, monkeypatch):
    stand_in_run(tmp_path, monkeypatch, None)
    with pytest.raises(study.StudyError, match="missing"):
        study.run("slow", "tt", tmp_path)


def test_run_with_a_figure_left_out_fails(tmp_path, monkeypatch):
    names = study.figures("slow")
    stand_in_run(tmp_path, monkeypatch, names[1:])
    with pytest.raises(study.StudyError, match=names[0]):
        study.run("slow", "tt", tmp_path)


def test_run_reads_every_figure(tmp_path, monkeypatch):
    names = study.figures("slow")
    stand_in_run(tmp_path, monkeypatch, names)
    found = study.run("slow", "tt", tmp_path)
    print(f"timing_line_study: {len(found)} figures read")
    assert found[names[0]] == 1.5 and found[names[-1]] == len(names) + 0.5
