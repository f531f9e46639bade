"""Lint of the sources."""

import subprocess
import sys

from conftest import REPO

# Folders that pyflakes reads
FOLDERS = ("capsa", "scripts", "tests")


def pyflakes(*paths) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pyflakes", *map(str, paths)], cwd=REPO, capture_output=True, text=True)


def test_pyflakes_reports_nothing():
    print(f"lint: pyflakes over {', '.join(FOLDERS)}")
    result = pyflakes(*FOLDERS)
    assert result.returncode == 0 and not result.stdout and not result.stderr, result.stdout + result.stderr


def test_unused_import_is_reported(tmp_path):
    source = tmp_path / "unused.py"
    source.write_text('"""Unused import."""\n\nimport math\n')
    result = pyflakes(source)
    assert result.returncode != 0 and "'math' imported but unused" in result.stdout


def test_placeholder_free_format_string_is_reported(tmp_path):
    source = tmp_path / "format.py"
    source.write_text('"""Format string."""\n\nTEXT = f"vdd vdd 0 {{vdd}}"\n')
    result = pyflakes(source)
    assert result.returncode != 0 and "f-string is missing placeholders" in result.stdout


def test_garbled_source_is_reported(tmp_path):
    source = tmp_path / "garbled.py"
    source.write_text("def broken(:\n")
    result = pyflakes(source)
    assert result.returncode != 0 and "garbled.py" in result.stdout + result.stderr


def test_missing_file_is_reported(tmp_path):
    result = pyflakes(tmp_path / "nokit.py")
    assert result.returncode != 0
