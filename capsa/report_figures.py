"""Figures of a signoff report."""

import csv
import json
import math
from pathlib import Path


class ReportError(ValueError):
    """A report that is missing or can't be read."""


def read_figures(report: Path) -> dict:
    """The figures section of build/signoff/NAME/report.json."""
    report = Path(report)
    if not report.is_file():
        raise ReportError(f"report {report} is missing")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"report {report} can't be read: {error}") from error
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"report {report} has no figures section")
    return figures


def read_values(values: Path) -> dict:
    """Each figure of spec/values.csv by row and place, such as ('hold_snm0', 'tt')."""
    values = Path(values)
    if not values.is_file():
        raise ReportError(f"values file {values} is missing")
    with values.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ReportError(f"values file {values} has no header of row, where and value")
    figures = {}

    # Read quoted fields, as signoff quotes a place such as "tt, sigma of 40 samples"
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise ReportError(f"{values}:{number} has fewer than three fields")
        try:
            figure = float(fields[2])
        except ValueError as error:
            raise ReportError(f"{values}:{number} has no number in its value field") from error
        if not math.isfinite(figure):
            raise ReportError(f"{values}:{number} has a value that is not finite")
        figures[(fields[0], fields[1])] = figure
    return figures
