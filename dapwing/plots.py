"""Datasheet plots from the raw files of a sign-off run."""

import io
import re
import tomllib
from pathlib import Path

import numpy as np

from . import noise, switching, touchstone, twotone, wakeup
from .errors import MeasurementError
from .rawfile import find_plot

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SPARAM_CORNERS = ("ss_hot", "tt", "ff_cold")
COLOURS = {"ss_hot": "tab:blue", "tt": "tab:green", "ff_cold": "tab:red", "ss_cold": "tab:purple",
           "ff_hot": "tab:orange"}
RANGE_NAMES = {"hg": "high gain", "lg": "low gain"}
S22_RANGES = {"hg": "high gain", "lg": "low gain", "lin": "linear range"}
RANGE_STYLES = {"hg": "-", "lg": "--"}
WAKE_CORNER = "ss_cold"
WAKE_BENCH = "wakeup_hg"
SWITCH_BENCH = "switch"
HG_EDGES = {12: ("HG 1 to 0, -40 dBm", "tab:blue", "-"), 21: ("HG 0 to 1, -40 dBm", "tab:red", "-"),
            112: ("HG 1 to 0, -25 dBm", "tab:blue", ":")}
CENTRE = 2.44e9
WIDTH_INCHES = 7.0
DPI = 100
PALETTE_COLOURS = 128
SUPPLY_AND_TEMPERATURE = re.compile(r"(-?[\d.]+ V), (-?[\d.]+ C)")


# Imported on use, so that the benches' post commands, which share this package, never load it.
def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def limits(path, *more):
    """Each row's bounds by name, from the locked limits file and any file of the project's own rows."""
    table = {}
    for number, path in enumerate((path, *more)):
        path = Path(path)
        try:
            document = tomllib.loads(path.read_text())
            rows = document["spec"] if number == 0 else document.get("spec", [])
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{path}: cannot read the rows ({error})") from None
        table.update({row["name"]: (row.get("min"), row.get("max")) for row in rows})
    return table


def _bound(table, name, side):
    if name not in table:
        raise MeasurementError(f"limits hold no row '{name}'")
    value = table[name][0 if side == "min" else 1]
    if value is None:
        raise MeasurementError(f"row '{name}' has no {side}")
    return float(value)


def _run_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


def _netlist(folders):
    kinds = []
    for folder in folders:
        kind = touchstone.netlist_kind(touchstone.run_conditions(folder)[1])
        if kind not in kinds:
            kinds.append(kind)
    return "; ".join(kinds)


def _supply_and_temperature(folder):
    conditions = touchstone.run_conditions(folder)[0]
    match = SUPPLY_AND_TEMPERATURE.search(conditions)
    if not match:
        raise MeasurementError(f"{folder}: no supply and temperature in '{conditions}'")
    return f"{match.group(1)}, {match.group(2)}"


def _save(pyplot, figure, caption, path, top=1.0):
    from PIL import Image

    figure.text(0.01, 0.01, caption, fontsize=8, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, top))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # A small palette keeps each picture far under 100 kB with no visible loss on line plots.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS)
    image.save(path, optimize=True)
    return Path(path)


def sparam_plots(run, output, source, table):
    pyplot = _pyplot()
    folders = {corner: _run_folder(run, "sparam", corner) for corner in SPARAM_CORNERS}
    networks = {
        (corner, mode): touchstone.range_network(folder, mode)
        for corner, folder in folders.items()
        for mode in RANGE_NAMES
    }
    conditions = {corner: _supply_and_temperature(folder) for corner, folder in folders.items()}
    caption = f"sparam bench, {_netlist(folders.values())}, {source}"
    notes = {"band": "", "wide": ". The limits hold in the shaded band"}
    s21_min = _bound(table, "s21_hg", "min")
    s11_max = _bound(table, "s11_hg", "max")

    written = []
    for span, title in (("band", "2.40 to 2.48 GHz"), ("wide", "0.1 to 10 GHz")):
        figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, 6.0))
        for (corner, mode), network in networks.items():
            if span == "band":
                inside = (network.f >= 2.40e9 - 1.0) & (network.f <= 2.48e9 + 1.0)
            else:
                inside = np.ones(network.f.size, dtype=bool)
            frequency = network.f[inside] / 1e9
            label = f"{corner} ({conditions[corner]}), {RANGE_NAMES[mode]}"
            style = {"color": COLOURS[corner], "linestyle": RANGE_STYLES[mode], "linewidth": 1.3}
            upper.plot(frequency, network.s_db[inside, 1, 0], label=label, **style)
            lower.plot(frequency, network.s_db[inside, 0, 0], **style)

        for axes, bound, text in ((upper, s21_min, "limit, high gain"), (lower, s11_max, "limit")):
            axes.axhline(bound, color="0.2", linewidth=0.8, linestyle=":")
            axes.text(0.99, bound, f"{text} {bound:g} dB", transform=axes.get_yaxis_transform(),
                      fontsize=8, ha="right", va="bottom")
        if span == "wide":
            upper.set_xscale("log")
            upper.axvspan(2.40, 2.48, color="0.85", zorder=0)
            lower.axvspan(2.40, 2.48, color="0.85", zorder=0)
            upper.set_ylim(bottom=-40)
        figure.suptitle(f"S21 and S11 over {title}, both gain ranges")
        figure.legend(fontsize=8, ncol=3, loc="upper center", bbox_to_anchor=(0.5, 0.955))
        upper.set_ylabel("S21 (dB)")
        lower.set_ylabel("S11 (dB)")
        lower.set_xlabel("frequency (GHz)")
        path = Path(output) / f"sparam_{span}.png"
        written.append(_save(pyplot, figure, caption + notes[span], path, top=0.92))
    return written


def s22_plot(run, output, source, table):
    pyplot = _pyplot()
    folders = {corner: _run_folder(run, "sparam", corner) for corner in CORNERS}
    limit = _bound(table, "s22_hg", "max")

    figure, panels = pyplot.subplots(len(S22_RANGES), 1, sharex=True, figsize=(WIDTH_INCHES, 7.0))
    for axes, (mode, name) in zip(panels, S22_RANGES.items()):
        for corner, folder in folders.items():
            network = touchstone.sweep(folder, mode, "band")
            label = f"{corner} ({_supply_and_temperature(folder)})"
            axes.plot(network.f / 1e9, network.s_db[:, 1, 1], color=COLOURS[corner], linewidth=1.3,
                      label=label)
        if mode in RANGE_NAMES:
            axes.axhline(limit, color="0.2", linewidth=0.8, linestyle=":")
            axes.text(0.99, limit, f"limit {limit:g} dB", fontsize=8, ha="right", va="bottom",
                      transform=axes.get_yaxis_transform())
        else:
            axes.text(0.99, 0.05, "recorded, not judged", fontsize=8, ha="right", va="bottom",
                      transform=axes.transAxes)
        axes.set_ylabel(f"S22 (dB)\n{name}")
    panels[-1].set_xlabel("frequency (GHz)")
    figure.suptitle("S22 over 2.40 to 2.48 GHz at every corner")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, ncol=3, loc="upper center", bbox_to_anchor=(0.5, 0.96))
    caption = f"sparam bench, {_netlist(folders.values())}, {source}"
    return [_save(pyplot, figure, caption, Path(output) / "sparam_s22.png", top=0.9)]


def noise_plot(run, output, source, table):
    pyplot = _pyplot()
    folders = {corner: _run_folder(run, "noise", corner) for corner in CORNERS}
    figures = {}
    for corner, folder in folders.items():
        path = folder / "noise.raw"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such run file")
        figures[corner] = noise.noise_figure(path, frequency=CENTRE, depth=2).nf_db
    labels = [f"{corner}\n{_supply_and_temperature(folder)}" for corner, folder in folders.items()]
    limit = _bound(table, "nf_hg", "max")

    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 3.6))
    axes.set_axisbelow(True)
    bars = axes.bar(range(len(figures)), list(figures.values()), color="tab:blue", width=0.6)
    axes.bar_label(bars, fmt="%.2f dB", fontsize=8)
    axes.axhline(limit, color="0.2", linewidth=0.8, linestyle=":")
    axes.text(len(figures) - 0.5, limit, f"limit {limit:g} dB", fontsize=8, ha="right", va="bottom")
    axes.set_xticks(range(len(figures)), labels, fontsize=8)
    axes.set_ylim(0, limit * 1.15)
    axes.set_ylabel("NF (dB)")
    axes.set_title("Noise figure at 2.44 GHz, high gain, source at 290 K")
    caption = f"noise bench, {_netlist(folders.values())}, {source}"
    return [_save(pyplot, figure, caption, Path(output) / "noise_figure.png")]


def _envelope(path, wake):
    plot = find_plot(path, ("time", "v(rfout)"))
    times, amplitude = wakeup.envelope(plot.real("time"), plot.real("v(rfout)"), CENTRE)
    with np.errstate(divide="ignore"):
        return (times - wake.edge) * 1e9, 20.0 * np.log10(amplitude / wake.final)


def wakeup_plot(run, output, source, table):
    pyplot = _pyplot()
    folder = _run_folder(run, WAKE_BENCH, WAKE_CORNER)
    sleep_path = folder / "wakeup_sleep.raw"
    powerup_path = folder / "wakeup_powerup.raw"
    for path in (sleep_path, powerup_path):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such run file")

    sleep_wakes = wakeup.wakes_in_file(sleep_path, CENTRE)
    powerup_wakes = wakeup.wakes_in_file(powerup_path, CENTRE)
    if len(sleep_wakes) != 2 or len(powerup_wakes) != 1:
        raise MeasurementError(
            f"{folder}: expected two wakes in the sleep run and one in the power-up run, "
            f"found {len(sleep_wakes)} and {len(powerup_wakes)}"
        )
    traces = (
        ("long sleep", sleep_path, sleep_wakes[0], "tab:blue", 1.4),
        ("power-up", powerup_path, powerup_wakes[0], "tab:red", 1.4),
        ("warm, after 2 us asleep", sleep_path, sleep_wakes[1], "0.5", 1.0),
    )
    limit = _bound(table, "wake_hg", "max")

    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 3.8))
    axes.axhspan(-wakeup.BAND_DB, wakeup.BAND_DB, color="0.85", zorder=0)
    for name, path, wake, colour, width in traces:
        time, level = _envelope(path, wake)
        shown = (time >= -100.0) & (time <= 1200.0)
        label = f"{name}, {wake.wake * 1e9:.0f} ns"
        axes.plot(time[shown], level[shown], color=colour, linewidth=width, label=label)
        settled = np.interp(wake.wake * 1e9, time, level)
        axes.plot([wake.wake * 1e9], [settled], marker="o", color=colour, markersize=4)
    axes.axvline(0.0, color="0.2", linewidth=0.8)
    axes.axvline(limit, color="0.2", linewidth=0.8, linestyle=":")
    axes.text(limit, -29, f" limit {limit:g} ns", fontsize=8, va="bottom")
    axes.set_xlim(-100, 1200)
    axes.set_ylim(-30, 4)
    axes.set_xlabel("time from EN rising (ns)")
    axes.set_ylabel("RFOUT tone envelope\nagainst final (dB)")
    axes.set_title(f"Wake-up in high gain at {WAKE_CORNER} ({_supply_and_temperature(folder)})")
    axes.legend(fontsize=8, loc="center right", title="wake, time to within 1 dB", title_fontsize=8)
    caption = f"{WAKE_BENCH} bench (-40 dBm tone at 2.44 GHz), {_netlist([folder])}, {source}"
    return [_save(pyplot, figure, caption, Path(output) / f"wakeup_{WAKE_CORNER}.png")]


# signoff names a row's runs edge_12 and a run of --at edge_12.0
def _edge_folder(run, corner, edge):
    for name in (f"{corner}_edge_{edge}", f"{corner}_edge_{float(edge):.1f}"):
        if (Path(run) / SWITCH_BENCH / name).is_dir():
            return Path(run) / SWITCH_BENCH / name
    return _run_folder(run, SWITCH_BENCH, f"{corner}_edge_{edge}")


# the HG edges settle within about 100 ns, so the plot shows 500 ns of the 1.2 us after them
SWITCH_SPAN_NS = 500.0


def slowest_switch_corner(run):
    """The corner whose slowest HG edge takes longest, with every corner's HG edges measured."""
    results = {
        (corner, edge): switching.measure(_edge_folder(run, corner, edge), CENTRE)
        for corner in CORNERS
        for edge in HG_EDGES
    }
    corner = max(CORNERS, key=lambda name: max(results[name, edge].switch for edge in HG_EDGES))
    return corner, results


def switch_plot(run, output, source, table):
    """Envelope around the HG edges at the corner where they are slowest."""
    pyplot = _pyplot()
    corner, results = slowest_switch_corner(run)
    limit = _bound(table, "switch", "max")

    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 3.8))
    axes.axhspan(-switching.BAND_DB, switching.BAND_DB, color="0.85", zorder=0)
    for edge, (name, colour, style) in HG_EDGES.items():
        result = results[corner, edge]
        plot = find_plot(_edge_folder(run, corner, edge) / "switch.raw", ("time", "v(rfout)"))
        times, amplitude = wakeup.envelope(plot.real("time"), plot.real("v(rfout)"), CENTRE)
        with np.errstate(divide="ignore"):
            level = 20.0 * np.log10(amplitude / result.final)
        time = (times - result.edge) * 1e9
        shown = (time >= -50.0) & (time <= SWITCH_SPAN_NS)
        label = f"{name}, {result.switch * 1e9:.0f} ns"
        axes.plot(time[shown], level[shown], color=colour, linestyle=style, linewidth=1.3, label=label)
    axes.axvline(0.0, color="0.2", linewidth=0.8)
    axes.set_xlim(-50, SWITCH_SPAN_NS)
    axes.set_ylim(-14, 14)
    axes.set_xlabel("time from the HG edge at the pin (ns)")
    axes.set_ylabel("RFOUT tone envelope\nagainst new final (dB)")
    axes.set_title(f"HG edges while awake at {corner} ({_supply_and_temperature(_edge_folder(run, corner, 12))}), "
                   f"LIN low, limit {limit:g} ns")
    axes.legend(fontsize=8, loc="upper right", title="edge, time to within 1 dB", title_fontsize=8)
    folders = [_edge_folder(run, corner, edge) for edge in HG_EDGES]
    caption = f"{SWITCH_BENCH} bench (tone at 2.44 GHz), {_netlist(folders)}, {source}"
    Path(output).mkdir(parents=True, exist_ok=True)
    return [_save(pyplot, figure, caption, Path(output) / "switch_hg.png")]


def worst_fit(rows, bench):
    """The fit row with the lowest IIP3. Every corner needs a fit, and the lowest must have passed."""
    fits = [row for row in rows if row["level"] == "fit"]
    missing = [row["corner"] for row in fits if "iip3_dbm" not in row]
    if missing or not fits:
        raise MeasurementError(f"{bench}: no fit at {', '.join(missing) or 'any corner'}")
    worst = min(fits, key=lambda row: row["iip3_dbm"])
    if worst["status"] != "ok":
        raise MeasurementError(f"{bench}: the lowest fit, at {worst['corner']}, failed: {worst['status']}")
    return worst


def twotone_plot(spec_folder, bench, corners, parameter, values, output, source):
    """Tone and IM3 levels of one range's two-tone runs at its worst corner, with the fit."""
    pyplot = _pyplot()
    rows = twotone.table_rows(spec_folder, corners, parameter, values, (bench,))
    worst = worst_fit(rows, bench)
    corner = worst["corner"]
    levels = sorted((row for row in rows if row["corner"] == corner and row["level"] != "fit"),
                    key=lambda row: row["pin_dbm"])
    pins = np.array([row["pin_dbm"] for row in levels])
    fundamentals = np.array([row["fund_dbm"] for row in levels])
    thirds = np.array([row["im3_dbm"] for row in levels])
    gain = np.mean(fundamentals - pins)
    intercept = np.mean(thirds - 3.0 * pins)
    iip3 = worst["iip3_dbm"]
    folder = Path(spec_folder) / bench / f"{corner}_{parameter}_{values[0]:g}"
    if not folder.is_dir():
        folder = next(iter(twotone._level_folders(Path(spec_folder) / bench, corner, parameter).values()))

    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 4.2))
    line = np.linspace(pins.min() - 5.0, iip3 + 3.0, 50)
    axes.plot(line, line + gain, color="tab:blue", linewidth=0.9, linestyle="--")
    axes.plot(line, 3.0 * line + intercept, color="tab:red", linewidth=0.9, linestyle="--")
    axes.plot(pins, fundamentals, "o", color="tab:blue", label="each tone at the output")
    axes.plot(pins, thirds, "s", color="tab:red", label="each third-order product at the output")
    axes.plot([iip3], [iip3 + gain], marker="x", color="0.2", markersize=8)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, iip3 + gain), textcoords="offset points",
                  xytext=(-8, 8), ha="right", fontsize=8)
    floor = twotone.IIP3_FLOORS.get(twotone.RANGES[bench])
    if floor is not None:
        axes.axvline(floor, color="0.2", linewidth=0.8, linestyle=":")
        axes.text(floor, 0.45, f" floor {floor:g} dBm", transform=axes.get_xaxis_transform(), fontsize=8)
    axes.set_xlabel("available power per tone (dBm)")
    axes.set_ylabel("output power (dBm)")
    names = {"high": "high gain", "low": "low gain", "lin": "linear range"}
    axes.set_title(f"Two tones, {names[twotone.RANGES[bench]]}, at {corner} "
                   f"({_supply_and_temperature(folder)}), the lowest IIP3 of the corners")
    axes.legend(fontsize=8, loc="lower right")
    failed = [row["corner"] for row in rows if row["level"] == "fit" and row["status"] != "ok"]
    caption = f"{bench} bench, IM3 slope {worst['im3_slope']:.2f}, {_netlist([folder])}, {source}"
    if failed:
        caption += f"; fits failed at {', '.join(failed)}, with higher IIP3"
    return [_save(pyplot, figure, caption, Path(output))]


def switch_plot_text(arguments):
    table = limits(arguments.limits, arguments.rows)
    paths = switch_plot(arguments.folder, arguments.output, arguments.source or f"run {arguments.folder}",
                        table)
    return "\n".join(str(path) for path in paths)


def twotone_plot_text(arguments):
    parameter, _, text = arguments.at.partition("=")
    values = [float(value) for value in text.split(",") if value]
    if not parameter or not values:
        raise MeasurementError(f"--at must read NAME=V1,V2,..., not '{arguments.at}'")
    paths = twotone_plot(arguments.folder, arguments.bench, arguments.corners.split(","), parameter,
                         values, arguments.output, arguments.source or f"run {arguments.folder}")
    return "\n".join(str(path) for path in paths)


def plots_text(arguments):
    run = Path(arguments.folder)
    if not run.is_dir():
        raise MeasurementError(f"{run}: no such run folder")
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    source = arguments.source or f"run {run}"
    table = limits(arguments.limits, arguments.rows)

    written = []
    for draw in (sparam_plots, s22_plot, noise_plot, wakeup_plot):
        written.extend(draw(run, output, source, table))
    return "\n".join(str(path) for path in written)


def add_command(commands):
    command = commands.add_parser("plots", help="datasheet plots from a sign-off run")
    command.add_argument("folder", type=Path, metavar="RUNFOLDER", help="folder holding BENCH/CORNER")
    command.add_argument("output", type=Path, metavar="OUTDIR")
    command.add_argument("--source", help="the run as the captions name it")
    command.add_argument("--limits", type=Path, default=Path("signoff/dapwing.limits.toml"))
    command.add_argument("--rows", type=Path, default=Path("signoff/dapwing.toml"),
                         help="the project's own rows, beside the locked ones")
    command.set_defaults(run=plots_text)

    command = commands.add_parser("iip3plot", help="two-tone plot of one range at its worst corner")
    command.add_argument("folder", type=Path, metavar="DIR", help="signoff's spec folder of make iip3")
    command.add_argument("output", type=Path, metavar="PNG")
    command.add_argument("--bench", default="iip3_lin", choices=sorted(twotone.RANGES))
    command.add_argument("--corners", required=True, help="corners, with commas between them")
    command.add_argument("--at", required=True, metavar="NAME=VALUES", help="the swept level parameter")
    command.add_argument("--source", help="the run as the caption names it")
    command.set_defaults(run=twotone_plot_text)

    command = commands.add_parser("switchplot", help="envelope around the HG edges at their slowest corner")
    command.add_argument("folder", type=Path, metavar="RUNFOLDER", help="folder holding switch/CORNER_edge_N")
    command.add_argument("output", type=Path, metavar="OUTDIR")
    command.add_argument("--source", help="the run as the caption names it")
    command.add_argument("--limits", type=Path, default=Path("signoff/dapwing.limits.toml"))
    command.add_argument("--rows", type=Path, default=Path("signoff/dapwing.toml"))
    command.set_defaults(run=switch_plot_text)
