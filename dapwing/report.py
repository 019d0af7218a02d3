"""Figures of several bench runs side by side, one column per corner."""

import re
from pathlib import Path

from .errors import MeasurementError

ORDER = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def _rank(name):
    return (ORDER.index(name) if name in ORDER else len(ORDER), name)


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def _figures_or_failure(log):
    # a post that refused its run printed its own error in place of figures
    lines = Path(log).read_text().splitlines()
    if lines and all(line.startswith("dapwing: ") for line in lines):
        return None
    return read_figures(log)


def runs(folder):
    """Figures of each run folder below FOLDER, by run name, typical corner first (None for a
    run that gave none)."""
    # a deck's figures come from its post script, a command bench's from the command
    logs = sorted(Path(folder).glob("*/post.log")) or sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no run holds a post.log or command.log")
    found = {log.parent.name: _figures_or_failure(log) for log in logs}

    # a deck run that timed out or failed has its simulator log and no post.log
    for log in Path(folder).glob("*/run.log"):
        if not (log.parent / "post.log").exists():
            found[log.parent.name] = None
    return {name: found[name] for name in sorted(found, key=_rank)}


def corner_table(folder, names):
    """A Markdown table of NAMES over the runs; each value beside its change from tt."""
    table = runs(folder)
    lines = ["| figure | " + " | ".join(table) + " |", "|---" * (len(table) + 1) + "|"]
    for name in names:
        cells = []
        for run, figures in table.items():
            if figures is None:
                cells.append("no value")
                continue
            if name not in figures:
                raise MeasurementError(f"{folder}/{run}: no figure {name}")
            value = figures[name]
            cell = f"{value:.3g}"
            typical = (table.get("tt") or {}).get(name)
            if run != "tt" and typical:
                cell += f" ({100 * (value / typical - 1):+.0f} %)"
            cells.append(cell)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sweep_table(folder, names, parameter):
    """A Markdown table with a row for each figure and value of PARAMETER, one column per corner,
    from runs named CORNER_PARAMETER_VALUE."""
    pattern = re.compile(rf"^(\w+?)_{re.escape(parameter)}_([-+0-9.eE]+)$")
    cells = {}
    for run, figures in runs(folder).items():
        match = pattern.match(run)
        if not match:
            raise MeasurementError(f"{folder}/{run}: not a run of a sweep of {parameter}")
        cells[match.group(1), float(match.group(2))] = figures
    corners = sorted({corner for corner, _ in cells}, key=_rank)
    values = sorted({value for _, value in cells})

    lines = [f"| figure, {parameter} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        for value in values:
            row = []
            for corner in corners:
                figures = cells.get((corner, value), "no run")
                if figures is None:
                    row.append("no value")
                elif figures == "no run":
                    row.append("no run")
                elif name not in figures:
                    raise MeasurementError(f"{folder}: {corner} at {parameter} {value:g} has no figure {name}")
                else:
                    row.append(f"{figures[name]:.3g}")
            lines.append(f"| {name}, {value:g} | " + " | ".join(row) + " |")
    return "\n".join(lines)
