"""The model bench's wake-up against the transistors' worst wake, per corner and range."""

import sys
from pathlib import Path

from .errors import MeasurementError
from .report import read_figures

LIMIT_PCT = 25.0
RANGES = {"hg": "high", "lg": "low"}

# wakes of one wake-up bench, by the figure its post script prints
WAKES = {
    "wake_sleep_1_ns": "long sleep",
    "wake_sleep_2_ns": "warm",
    "wake_powerup_1_ns": "power-up",
}


def _figures(path):
    if not path.is_file():
        return None
    try:
        return read_figures(path)
    except (MeasurementError, ValueError):
        return None


def compare(model_run, wake_run, corners):
    """Rows of corner, range, model, worst wake and its name, long-sleep wake and difference,
    with None for a figure that is missing."""
    rows = []
    for corner in corners:
        model = _figures(Path(model_run) / "spec" / "model" / corner / "command.log")
        for key, name in RANGES.items():
            wakes = _figures(Path(wake_run) / "spec" / f"wakeup_{key}" / corner / "post.log")
            modelled = (model or {}).get(f"model_wake_{key}_ns")
            coupled = (model or {}).get(f"model_wake_{key}_coupled_ns")
            worst = (wakes or {}).get("wake_ns")
            which = None
            if wakes and worst is not None:
                which = [label for figure, label in WAKES.items() if wakes.get(figure) == worst]
                which = which[0] if which else None
            difference = (100.0 * (modelled / worst - 1.0)
                          if modelled is not None and worst else None)
            rows.append({
                "corner": corner, "range": name, "model": modelled, "coupled": coupled,
                "worst": worst,
                "which": which, "long_sleep": (wakes or {}).get("wake_sleep_1_ns"),
                "difference": difference,
            })
    return rows


def _cell(value, form):
    return "missing" if value is None else format(value, form)


def table(rows):
    lines = ["| corner | range | model (ns) | worst wake (ns) | worst of | long-sleep wake (ns) "
             "| model less worst | coupled model (ns) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(" | ".join([
            f"| {row['corner']}", row["range"], _cell(row["model"], ".0f"),
            _cell(row["worst"], ".0f"), row["which"] or "missing",
            _cell(row["long_sleep"], ".0f"),
            "missing" if row["difference"] is None else f"{row['difference']:+.1f} %",
            _cell(row["coupled"], ".0f") + " |",
        ]))
    return "\n".join(lines)


def failures(rows, limit=LIMIT_PCT):
    bad = []
    for row in rows:
        if row["difference"] is None or row["which"] is None:
            bad.append(f"{row['corner']} {row['range']} gain: a figure is missing")
        elif abs(row["difference"]) > limit:
            bad.append(f"{row['corner']} {row['range']} gain: {row['difference']:+.1f} %")
    return bad


def compare_text(arguments):
    rows = compare(arguments.model_run, arguments.wake_run, arguments.corners.split(","))
    print(table(rows))
    sys.stdout.flush()
    bad = failures(rows)
    if bad:
        raise MeasurementError(f"wake model off by more than {LIMIT_PCT:g} % or missing: "
                               + "; ".join(bad))
    return {}


def add_command(commands):
    command = commands.add_parser("wakemodel", help="model wake-up against the wake-up benches")
    command.add_argument("model_run", type=Path, metavar="MODEL_RUN",
                         help="run folder holding spec/model")
    command.add_argument("wake_run", type=Path, metavar="WAKE_RUN",
                         help="run folder holding spec/wakeup_hg and spec/wakeup_lg")
    command.add_argument("--corners", required=True, help="corners, with commas between them")
    command.set_defaults(run=compare_text)
