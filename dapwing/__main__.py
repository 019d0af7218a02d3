"""Bench figures as `name = number` lines."""

import argparse
import sys
from pathlib import Path

from . import holdtime, kick, noise, plots, report, sparams, supply, switching, touchstone, twotone, wakemodel, wakeup
from .errors import MeasurementError

BAND = (2.40e9, 2.48e9)
WIDE = (0.1e9, 10e9)
CENTRE = 2.44e9
STAGE_COILS = ("l.xdut.xl1.l1", "l.xdut.xl2.l1", "l.xdut.xl3.l1")
SPARAM_STATES = tuple(touchstone.RANGES)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SystemExit(_fail(f"usage: {message}"))


def _fail(message):
    print("dapwing: " + " ".join(str(message).split()), file=sys.stderr)
    return 1


def _network(folder, name):
    return sparams.two_port(folder / f"{name}_p1.raw", folder / f"{name}_p2.raw")


def sparam_figures(arguments):
    folder = arguments.folder
    figures = {}
    band = {mode: _network(folder, f"sparam_{mode}_band") for mode in SPARAM_STATES}
    wide = {mode: _network(folder, f"sparam_{mode}_wide") for mode in SPARAM_STATES}

    for mode in SPARAM_STATES:
        figures[f"s21_{mode}_db"] = sparams.s21_db_at(band[mode], CENTRE)
        figures[f"s11_{mode}_db"] = sparams.s_db_max(band[mode], 0, 0, *BAND)
        figures[f"s22_{mode}_db"] = sparams.s_db_max(band[mode], 1, 1, *BAND)
        figures[f"k_{mode}_min"] = sparams.k_min(wide[mode], *WIDE)
        figures[f"delta_{mode}_max"] = sparams.delta_max(wide[mode], *WIDE)
    figures["gain_step_db"] = figures["s21_hg_db"] - figures["s21_lg_db"]
    return figures


def _noise_run(arguments, name):
    return noise.noise_figure(
        arguments.folder / name,
        rs=arguments.rs,
        frequency=arguments.freq,
        top=arguments.top,
        depth=arguments.depth,
    )


def noise_figures(arguments):
    result = _noise_run(arguments, "noise.raw")
    figures = {"nf_hg_db": result.nf_db}
    for block in sorted(result.blocks, key=lambda name: (name == "other", name)):
        figures[f"f_added_{block}"] = result.blocks[block]

    # the linear range, recorded only
    figures["nf_lin_db"] = _noise_run(arguments, "noise_lin.raw").nf_db
    return figures


def _wake_tag(path):
    stem = path.stem.lower()
    return stem[len("wakeup"):].strip("_") if stem.startswith("wakeup") else stem


def wakeup_figures(arguments):
    paths = sorted(arguments.folder.glob("wakeup*.raw"))
    if not paths:
        raise MeasurementError(f"{arguments.folder}: no wakeup*.raw files")
    wakes = wakeup.measure(paths, tone=arguments.tone, min_awake=arguments.min_awake)

    figures = {
        "wake_ns": max(wake.wake for wake in wakes) * 1e9,
        "gain_db": min(wake.gain_db for wake in wakes),
    }
    counts = {}
    for wake in wakes:
        tag = _wake_tag(wake.path)
        counts[tag] = counts.get(tag, 0) + 1
        name = f"{tag}_{counts[tag]}" if tag else str(counts[tag])
        figures[f"wake_{name}_ns"] = wake.wake * 1e9
        figures[f"gain_{name}_db"] = wake.gain_db
    return figures


def switch_figures(arguments):
    result = switching.measure(arguments.folder, tone=arguments.tone)
    figures = {
        "switch_ns": result.switch * 1e9,
        "settled": int(result.settled),
        "step_db": result.step_db,
        "expected_step_db": result.expected_step_db,
        "gain_before_db": result.gain_before_db,
        "gain_after_db": result.gain_after_db,
        "s21_before_db": result.s21_before_db,
        "s21_after_db": result.s21_after_db,
        "tone_dbm": result.tone_dbm,
        "edge_ns": result.edge * 1e9,
    }
    for pin, edge in result.pins.items():
        figures[f"{pin[2:-1]}_edge_ns"] = edge * 1e9
    figures["before_drift_db"] = result.before_drift_db
    figures["final_drift_db"] = result.final_drift_db
    return figures


def standby_figures(arguments):
    means = supply.delivered_currents(arguments.folder / "standby.raw", arguments.window)
    figures = {"i_vdd_ua": max(means) * 1e6}
    for number, mean in enumerate(means, start=1):
        figures[f"i_vdd_w{number}_ua"] = mean * 1e6
    return figures


def power_figures(arguments):
    if len(arguments.window) != 1:
        raise MeasurementError("power takes exactly one --window")
    path = arguments.folder / "power.raw"
    window = arguments.window[0]
    figures = {"p_hg_mw": supply.delivered_power(path, window) * 1e3}
    if arguments.lin_window is not None:
        figures["p_lin_mw"] = supply.delivered_power(path, arguments.lin_window) * 1e3

    # each drain coil runs from its stage's drain to VDD, so a stage's current reads negative
    total = supply.delivered_currents(path, [window])[0]
    stages = [-current for current in supply.branch_means(path, window, STAGE_COILS)]
    for number, current in enumerate(stages, start=1):
        if current < 0:
            raise MeasurementError(f"{path}: stage {number} current reads {current:.4g} A")
        figures[f"i_stage{number}_ma"] = current * 1e3
    figures["i_bias_ma"] = (total - sum(stages)) * 1e3
    return figures


def table_text(arguments):
    if arguments.by:
        return report.sweep_table(arguments.folder, arguments.names, arguments.by)
    return report.corner_table(arguments.folder, arguments.names)


def _parser():
    parser = Parser(prog="python3 -m dapwing", description="Dapwing bench figures")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("sparam", help="S21, S11, S22, K and |Delta|")
    command.set_defaults(run=sparam_figures)

    command = commands.add_parser("noise", help="NF and each block's added noise factor")
    command.add_argument("--rs", type=float, default=50.0, help="source resistance (ohm)")
    command.add_argument("--freq", type=float, default=CENTRE, help="frequency (Hz)")
    command.add_argument("--top", default="xdut", help="DUT instance in the bench")
    command.add_argument(
        "--depth", type=int, default=1, help="instance levels below the DUT per block"
    )
    command.set_defaults(run=noise_figures)

    command = commands.add_parser("wakeup", help="wake time and settled gain")
    command.add_argument("--tone", type=float, default=CENTRE, help="tone frequency (Hz)")
    command.add_argument(
        "--min-awake", type=float, default=wakeup.MIN_AWAKE,
        help="shortest awake interval after EN rises (s)",
    )
    command.set_defaults(run=wakeup_figures)

    command = commands.add_parser("switch", help="settling after an awake HG or LIN edge")
    command.add_argument("--tone", type=float, default=CENTRE, help="tone frequency (Hz)")
    command.set_defaults(run=switch_figures)

    for name, run in (("standby", standby_figures), ("power", power_figures)):
        command = commands.add_parser(name, help=f"{name} figure from delivered current")
        command.add_argument(
            "--window", nargs=2, type=float, action="append", required=True,
            metavar=("T0", "T1"), help="averaging window (s)",
        )
        command.set_defaults(run=run)
    commands.choices["power"].add_argument(
        "--lin-window", nargs=2, type=float, metavar=("T0", "T1"),
        help="averaging window with LIN high (s), for p_lin_mw",
    )

    for command in commands.choices.values():
        command.add_argument("folder", type=Path, metavar="DIR", help="run folder")

    twotone.add_commands(commands)
    holdtime.add_commands(commands)

    command = commands.add_parser("table", help="figures of a bench's runs, one column per corner")
    command.add_argument("folder", type=Path, metavar="DIR", help="bench folder holding the runs")
    command.add_argument("names", nargs="+", metavar="FIGURE")
    command.add_argument("--by", metavar="PARAMETER", help="one row per value of a swept parameter")
    command.set_defaults(run=table_text)
    for module in (kick, plots, touchstone, wakemodel):
        module.add_command(commands)
    return parser


def main(argv=None):
    try:
        arguments = _parser().parse_args(argv)
        figures = arguments.run(arguments)
    except SystemExit:
        raise
    except Exception as error:
        return _fail(error)
    if isinstance(figures, str):
        print(figures)
        return 0
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
