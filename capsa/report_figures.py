"""Figures of a signoff report."""

import json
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
