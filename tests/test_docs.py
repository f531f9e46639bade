"""Rendering of the user guides."""

import io
from pathlib import Path

import docutils.core
import pytest

from conftest import REPO

DOCS = REPO / "doc"


class RenderError(ValueError):
    """A guide that can't be read."""


def messages(path: Path) -> str:
    """What docutils reports at warning level or above while it reads one guide."""
    if not path.is_file():
        raise RenderError(f"{path} is missing")
    stream = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream}
    docutils.core.publish_doctree(path.read_text(), source_path=str(path), settings_overrides=settings)
    return stream.getvalue()


def guides() -> list[Path]:
    paths = sorted(DOCS.glob("*.rst"))
    if not paths:
        raise RenderError(f"{DOCS} holds no guide")
    return paths


@pytest.mark.parametrize("path", guides(), ids=lambda path: path.name)
def test_guide_renders_without_warnings(path):
    print(f"docs: rendering {path.name}")
    report = messages(path)
    assert not report, report


def test_table_row_with_a_cell_too_few_is_reported(tmp_path):
    path = tmp_path / "short_row.rst"
    path.write_text(".. list-table:: Load\n   :header-rows: 1\n\n   * - Part\n     - Value\n     - Source\n   * - Total\n     - 31 fF\n")
    assert "does not contain the same number of items" in messages(path)


def test_markup_ending_without_a_blank_line_is_reported(tmp_path):
    path = tmp_path / "no_blank.rst"
    path.write_text('.. csv-table:: Values\n   :header: "A"\n\n   "1"\nNext\n----\n')
    assert "Explicit markup ends without a blank line" in messages(path)


def test_include_of_a_missing_file_is_reported(tmp_path):
    path = tmp_path / "include.rst"
    path.write_text("Title\n=====\n\n.. include:: nokit_tables.rst\n")
    assert "nokit_tables.rst" in messages(path)


def test_missing_guide_fails(tmp_path):
    with pytest.raises(RenderError, match="missing"):
        messages(tmp_path / "nokit.rst")
