"""Held-node voltages over a long sleep, and the wake time against the sleep time."""

import math
import re
from pathlib import Path

import numpy as np

from . import spicelog, wakeup
from .errors import MeasurementError
from .rawfile import RawFileError, find_plot
from .report import read_figures

NODES = ("vb1", "vb2", "vb3", "vcash")
SLEEPS = (0.15e-3, 1e-3, 10e-3)
CORNERS = ("tt", "ff_hot")
RANGES = {"hg": 1, "lg": 0}
RANGE_NAMES = {"hg": "high gain", "lg": "low gain"}
GMIN = {"sleep_default": 1e-12, "sleep": 1e-15, "sleep_tenth": 1e-16}
GMIN_LIMIT = 1e-3
AWAKE_LEAD = 10e-9
WARM_SLEEP = 2e-6
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_hg_level_(?P<level>[01])(\.0)?$")


def tag(sleep):
    """0.15 ms as '0p15ms', the form the figures and folders use."""
    return f"{sleep * 1e3:g}".replace(".", "p") + "ms"


def _node_vector(node):
    return f"v(xdut.xcore.{node})"


def held_voltages(path, sleeps=SLEEPS):
    """Each held node just before EN falls and at each sleep time after it, by name."""
    plot = find_plot(path, ("time", "v(en)", *map(_node_vector, NODES)))
    time = plot.real("time")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")

    # EN falls exactly once
    rises, falls = wakeup.enable_edges(path, time, plot.real("v(en)"))
    if falls.size != 1 or rises.size != 0:
        raise MeasurementError(
            f"{path}: EN must fall once and never rise, it falls {falls.size} and rises "
            f"{rises.size} times"
        )
    edge = float(falls[0])
    if edge - AWAKE_LEAD < time[0]:
        raise MeasurementError(f"{path}: EN falls before the run has been awake")
    if edge + max(sleeps) > time[-1]:
        raise MeasurementError(
            f"{path}: the run ends {(time[-1] - edge) * 1e3:.3f} ms after EN falls, short of "
            f"{max(sleeps) * 1e3:g} ms"
        )

    figures = {}
    for node in NODES:
        values = plot.real(_node_vector(node))
        figures[f"{node}_awake_v"] = float(np.interp(edge - AWAKE_LEAD, time, values))
        for sleep in sleeps:
            figures[f"{node}_{tag(sleep)}_v"] = float(np.interp(edge + sleep, time, values))
    return figures


def sleep_figures(arguments):
    spicelog.check_transient_log(arguments.folder / "run.log")
    return held_voltages(arguments.folder / "sleep.raw")


# The records below are read from the run folders that `make holdtime` leaves.

def _post(folder):
    """Figures of a run folder, or None where its deck or its measurement failed."""
    post = folder / "post.log"
    if not post.is_file():
        return None
    try:
        return read_figures(post)
    except MeasurementError:
        return None


def sleep_runs(bench_folder):
    """Figures of each sleep run below BENCH_FOLDER by (corner, range); None for a failed run."""
    found = {}
    if not Path(bench_folder).is_dir():
        return found
    for folder in sorted(Path(bench_folder).glob("*")):
        if not folder.is_dir():
            continue
        match = RUN_NAME.match(folder.name)
        if not match:
            raise MeasurementError(f"{folder}: run name names no corner and HG level")
        gain_range = "hg" if match.group("level") == "1" else "lg"
        found[(match.group("corner"), gain_range)] = _post(folder)
    return found


def wake_name(corner, gain_range, sleep):
    return f"{corner}_{gain_range}_{tag(sleep)}"


def starts(folder):
    """One line per wake run: its folder name and the arguments that start it from the sleep."""
    bench_folder = Path(folder) / "sleep" / "spec" / "sleep"
    if not bench_folder.is_dir():
        raise MeasurementError(f"{bench_folder}: no sleep runs")
    runs = sleep_runs(bench_folder)
    lines = []
    for corner in CORNERS:
        for gain_range, level in RANGES.items():
            figures = runs.get((corner, gain_range))
            if not figures:
                continue
            for sleep in SLEEPS:
                arguments = [f"--corner {corner}", f"--at hg_level={level}"]
                for node in NODES:
                    value = figures[f"{node}_{tag(sleep)}_v"]
                    arguments.append(f"--at {node}_start={value:.7g}")
                lines.append(f"{wake_name(corner, gain_range, sleep)} {' '.join(arguments)}")
    return "\n".join(lines)


def _single_run(folder):
    runs = [path for path in Path(folder).glob("*") if path.is_dir()]
    if len(runs) != 1:
        return None
    return _post(runs[0])


def collect(folder):
    """Every figure the record needs, with None where a run is missing or failed."""
    folder = Path(folder)
    held = {bench: sleep_runs(folder / "sleep" / "spec" / bench) for bench in GMIN}
    wakes = {}
    partial = []
    for corner in CORNERS:
        for gain_range in RANGES:
            for sleep in SLEEPS:
                name = wake_name(corner, gain_range, sleep)
                figures = _single_run(folder / "wake" / name / "spec" / "wakeup_held")
                wakes[(corner, gain_range, sleep)] = figures and figures.get("wake_held_1_ns")
            run = folder / "wakeup" / "spec" / f"wakeup_{gain_range}" / corner
            reference = _post(run)
            if reference is None:
                reference = _first_transient(run)
                if reference:
                    partial.append(f"wakeup_{gain_range} at {corner}")
            wakes[(corner, gain_range, "warm")] = (reference or {}).get("wake_sleep_2_ns")
            wakes[(corner, gain_range, "long")] = (reference or {}).get("wake_sleep_1_ns")
    return held, wakes, partial


def _first_transient(run):
    """The long-sleep and warm wakes of a wake-up run that stopped before its power-up run.

    A run that timed out in its second transient has written its first, whose two wakes are
    read on their own. The finals are not checked against the power-up wake's.
    """
    path = run / "wakeup_sleep.raw"
    if not path.is_file():
        return None
    try:
        found = wakeup.measure([path])
    except (MeasurementError, RawFileError):
        return None
    if len(found) != 2:
        return None
    return {"wake_sleep_1_ns": found[0].wake * 1e9, "wake_sleep_2_ns": found[1].wake * 1e9}


def _cell(value, form):
    return "failed" if value is None else format(value, form)


def _difference(first, second):
    return None if first is None or second is None else second - first


def held_table(held, problems):
    """Held-node rows at each gmin; a move of 1 mV or more between the reading and its tenth fails."""
    lines = [
        "| corner | range | node | sleep (ms) | "
        + " | ".join(f"gmin {value:g} (V)" for value in GMIN.values())
        + f" | {GMIN['sleep']:g} less {GMIN['sleep_default']:g} (mV)"
        + f" | {GMIN['sleep_tenth']:g} less {GMIN['sleep']:g} (mV) |",
        "|---" * (6 + len(GMIN)) + "|",
    ]
    for corner in CORNERS:
        for gain_range in RANGES:
            runs = {bench: held[bench].get((corner, gain_range)) for bench in GMIN}
            for bench, figures in runs.items():
                if figures is None:
                    problems.append(
                        f"{bench} run at {corner}, {RANGE_NAMES[gain_range]}, gave no figures"
                    )
            for node in NODES:
                for sleep in (None, *SLEEPS):
                    name = f"{node}_{'awake' if sleep is None else tag(sleep)}_v"
                    values = {
                        bench: figures and figures.get(name) for bench, figures in runs.items()
                    }
                    shown = [_cell(values[bench], ".5f") for bench in GMIN]
                    default = _difference(values["sleep_default"], values["sleep"])
                    check = _difference(values["sleep"], values["sleep_tenth"])
                    if sleep is not None and check is not None and abs(check) >= GMIN_LIMIT:
                        problems.append(
                            f"{node.upper()} at {corner}, {RANGE_NAMES[gain_range]}, after "
                            f"{sleep * 1e3:g} ms: gmin from {GMIN['sleep']:g} to "
                            f"{GMIN['sleep_tenth']:g} S moves it "
                            f"{check * 1e3:+.3f} mV"
                        )
                    moves = [_cell(None if move is None else move * 1e3, "+.3f")
                             for move in (default, check)]
                    when = "awake" if sleep is None else f"{sleep * 1e3:g}"
                    cells = [corner, RANGE_NAMES[gain_range], node.upper(), when, *shown, *moves]
                    lines.append("| " + " | ".join(cells) + " |")
    return lines


def wake_table(wakes, problems):
    lines = [
        "| corner | range | warm, 2 us | "
        + " | ".join(f"{sleep * 1e3:g} ms" for sleep in SLEEPS)
        + " | long sleep, from 0 V |",
        "|---" * (4 + len(SLEEPS)) + "|",
    ]
    for corner in CORNERS:
        for gain_range in RANGES:
            cells = [corner, RANGE_NAMES[gain_range]]
            for key in ("warm", *SLEEPS, "long"):
                value = wakes[(corner, gain_range, key)]
                if value is None:
                    what = f"{key * 1e3:g} ms" if isinstance(key, float) else key
                    problems.append(
                        f"the wake after the {what} sleep at {corner}, "
                        f"{RANGE_NAMES[gain_range]}, gave no figure"
                    )
                cells.append(_cell(value, ".0f"))
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def time_table(folder):
    folder = Path(folder)
    runs = [
        *sorted(folder.glob("sleep/spec/*/*/run.log")),
        *sorted(folder.glob("wake/*/spec/*/*/run.log")),
        *sorted(folder.glob("wakeup/spec/*/*/run.log")),
    ]
    lines = ["| bench | run | wall (s) |", "|---|---|---|"]
    for log in runs:
        deck = log.parent / "run.sp"
        seconds = log.stat().st_mtime - deck.stat().st_mtime if deck.is_file() else None
        # a wake run's own folder name carries every --at value, so its wake's name stands in
        run = log.parent.name
        if log.parent.parent.name == "wakeup_held":
            run = log.parents[3].name
        lines.append(f"| {log.parent.parent.name} | {run} | {_cell(seconds, '.0f')} |")
    return lines


def record_text(arguments):
    held, wakes, partial = collect(arguments.folder)
    problems = [
        f"{run} gave no figures, so its warm and long-sleep wakes are read from its first "
        "transient alone"
        for run in partial
    ]
    lines = [
        "## Held nodes",
        "",
        "Each held node just before EN falls (awake) and at each time after it, with the "
        f"reference off. The sleep bench reads them at gmin {GMIN['sleep']:g} S and the wakes "
        "start from those values. The check is the move when gmin falls tenfold again, which "
        f"must stay under 1 mV. ngspice's default of {GMIN['sleep_default']:g} S is shown "
        "beside them.",
        "",
        *held_table(held, problems),
        "",
        "## Wake time against sleep time",
        "",
        "Wake time in ns, from EN rising to the last instant the tone envelope lies outside "
        "1 dB of its final. The warm wake after 2 us and the long-sleep wake from 0 V are the "
        "wake-up benches' own.",
        "",
        *wake_table(wakes, problems),
        "",
        "## Run times",
        "",
        "Wall time of each run, from its deck being written to its log's last line, with two "
        "runs at a time on a shared machine.",
        "",
        *time_table(arguments.folder),
        "",
        "## Checks",
        "",
    ]
    lines += [f"- {problem}" for problem in problems] or [
        "Every run gave its figures, and no held node moved by 1 mV or more when gmin fell "
        f"from {GMIN['sleep']:g} to {GMIN['sleep_tenth']:g} S."
    ]
    print("\n".join(lines))
    if arguments.plot:
        plot(wakes, arguments.plot, arguments.source, arguments.limits)
    raise SystemExit(1 if problems else 0)


def plot(wakes, path, source, limits_path):
    from . import plots

    pyplot = plots._pyplot()
    limit = plots._bound(plots.limits(limits_path), "wake_hg", "max")
    colours = {"tt": "tab:green", "ff_hot": "tab:red"}
    styles = {"hg": "-", "lg": "--"}
    sleeps = (WARM_SLEEP, *SLEEPS)

    figure, axes = pyplot.subplots(figsize=(plots.WIDTH_INCHES, 3.6))
    for corner in CORNERS:
        for gain_range in RANGES:
            points = [
                (sleep * 1e3, wakes[(corner, gain_range, key)])
                for sleep, key in zip(sleeps, ("warm", *SLEEPS))
                if wakes[(corner, gain_range, key)] is not None
            ]
            if not points:
                continue
            label = f"{corner}, {RANGE_NAMES[gain_range]}"
            axes.plot(*zip(*points), color=colours[corner], linestyle=styles[gain_range],
                      marker="o", markersize=4, linewidth=1.3, label=label)
            long_sleep = wakes[(corner, gain_range, "long")]
            if long_sleep is not None:
                axes.axhline(long_sleep, color=colours[corner], linestyle=styles[gain_range],
                             linewidth=0.7, alpha=0.5)
    axes.axhline(limit, color="0.2", linewidth=0.8, linestyle=":")
    axes.text(1.5e-3, limit, f"limit {limit:g} ns", fontsize=8, va="bottom")
    axes.set_xscale("log")
    axes.set_xlim(1e-3, 20)
    axes.set_ylim(0, limit * 1.1)
    axes.set_xlabel("sleep before EN rises (ms), reference off")
    axes.set_ylabel("wake time (ns)")
    axes.set_title("Wake time against sleep time (thin lines: long sleep from 0 V)")
    axes.legend(fontsize=8, loc="center left")
    caption = f"sleep and wakeup_held benches, extracted leaves, {source}"
    return plots._save(pyplot, figure, caption, Path(path))


def add_commands(commands):
    command = commands.add_parser("sleep", help="held-node voltages over a sleep")
    command.add_argument("folder", type=Path, metavar="DIR", help="run folder")
    command.set_defaults(run=sleep_figures)

    command = commands.add_parser("holdtime", help="hold-time record from make holdtime's runs")
    command.add_argument("action", choices=("starts", "record"))
    command.add_argument("folder", type=Path, metavar="DIR", help="make holdtime's build folder")
    command.add_argument("--plot", type=Path, help="also draw wake time against sleep time here")
    command.add_argument("--source", default="make holdtime", help="the run as the caption names it")
    command.add_argument("--limits", type=Path, default=Path("signoff/dapwing.limits.toml"))
    command.set_defaults(run=holdtime_text)


def holdtime_text(arguments):
    if arguments.action == "starts":
        return starts(arguments.folder)
    return record_text(arguments)
