"""Extracted leaves less the met3-to-met4 overlap that Magic counts over every MIM."""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import report
from .errors import MeasurementError
from .rawfile import RawFileError

# Magic's sky130 rules give allm4 over allm3 84.03 aF/um2 and order the MIM plane after metal5,
# so the top plate shields nothing and the overlap is counted over its whole W x L.
OVERLAP_F_PER_UM2 = 84.03e-18
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
OTHER_MIMS = ("sky130_fd_pr__cap_mim_m4_2", "sky130_fd_pr__cap_mim_m3_2")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def _parameters(tokens, line):
    found = {}
    for token in tokens:
        if "=" not in token:
            raise MeasurementError(f"unreadable MIM parameter '{token}' in '{line}'")
        key, value = token.split("=", 1)
        found[key.lower()] = parse_value(value)
    return found


def correct(text, density=OVERLAP_F_PER_UM2):
    """TEXT with each MIM's overlap taken off the coupling capacitor between its plates' nets,
    and the corrections as (cell, net, net, MIM count, area um2, before F, after F)."""
    lines = text.splitlines()
    corrected = list(lines)
    changes = []
    cell = None
    mims = defaultdict(lambda: [0, 0.0])
    couplings = defaultdict(list)

    def close():
        for pair, (count, area) in sorted(mims.items()):
            found = couplings.get(pair, [])
            if len(found) != 1:
                raise MeasurementError(
                    f"{cell}: {len(found)} coupling capacitors between {pair[0]} and {pair[1]}, "
                    f"where one must carry the overlap of {count} MIM(s)")
            index, value = found[0]
            removed = area * density
            if value < removed:
                raise MeasurementError(
                    f"{cell}: {lines[index].split()[0]} between {pair[0]} and {pair[1]} is "
                    f"{value * 1e15:.4g} fF, less than the {removed * 1e15:.4g} fF overlap")
            name, first, second = lines[index].split()[:3]
            corrected[index] = f"{name} {first} {second} {value - removed:.6g}"
            changes.append((cell, *pair, count, area, value, value - removed))
        mims.clear()
        couplings.clear()

    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head.startswith("+"):
            raise MeasurementError(f"continuation line at line {index + 1}, which is not read")
        if head == ".subckt":
            cell = tokens[1]
        elif head == ".ends":
            close()
            cell = None
        elif head.startswith("x") and any(model in tokens for model in OTHER_MIMS):
            raise MeasurementError(f"{cell}: '{line}' is a MIM whose overlap is not known here")
        elif head.startswith("x") and MIM_MODEL in tokens:
            where = tokens.index(MIM_MODEL)
            if where != 3:
                raise MeasurementError(f"{cell}: MIM line '{line}' does not have two plates")
            parameters = _parameters(tokens[4:], line)
            if "w" not in parameters or "l" not in parameters:
                raise MeasurementError(f"{cell}: MIM line '{line}' lacks w or l")
            copies = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
            top, bottom = tokens[1], tokens[2]
            if top == bottom:
                raise MeasurementError(f"{cell}: MIM '{tokens[0]}' has both plates on {top}")
            entry = mims[tuple(sorted((top, bottom)))]
            entry[0] += 1
            entry[1] += parameters["w"] * parameters["l"] * copies
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise MeasurementError(f"{cell}: unreadable capacitor line '{line}'")
            pair = tuple(sorted(tokens[1:3]))
            couplings[pair].append((index, parse_value(tokens[3])))

    if cell is not None:
        raise MeasurementError(f"{cell}: no .ends")
    close()
    return "\n".join(corrected) + "\n", changes


def corrections_table(rows):
    lines = ["| cell | nets | MIMs | area (um2) | Magic (fF) | corrected (fF) | removed (fF) |",
             "|---|---|---|---|---|---|---|"]
    for cell, first, second, count, area, before, after in rows:
        lines.append(f"| {cell} | {first}, {second} | {count} | {area:.1f} | {before * 1e15:.2f} | "
                     f"{after * 1e15:.2f} | {(before - after) * 1e15:.2f} |")
    return "\n".join(lines)


def difference_table(magic, fixed, names=None, threshold=0.2, every=False):
    """Each figure of MAGIC's runs beside FIXED's and the change, with the decibel figures that
    move by more than THRESHOLD marked (every figure when EVERY)."""
    before = report.runs(magic)
    after = report.runs(fixed)
    if list(before) != list(after):
        raise MeasurementError(f"{magic} ran {list(before)} and {fixed} ran {list(after)}")
    lines = ["| figure | corner | Magic | corrected | change |", "|---|---|---|---|---|"]
    moved = []
    for corner in before:
        if before[corner] is None or after[corner] is None:
            raise MeasurementError(f"the run at {corner} gave no figures")
        figures = names or list(before[corner])
        for name in figures:
            if name not in before[corner] or name not in after[corner]:
                raise MeasurementError(f"{corner}: no figure {name} in both runs")
            old, new = before[corner][name], after[corner][name]
            mark = ""
            if (every or name.endswith("_db")) and abs(new - old) > threshold:
                mark = " *"
                moved.append((name, corner, new - old))
            lines.append(f"| {name} | {corner} | {old:.3f} | {new:.3f} | {new - old:+.3f}{mark} |")
    return "\n".join(lines), moved


def bench_deck(header, netlist, deck):
    """DECK (a bench of benches/) on signoff's HEADER and the NETLIST given."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{deck}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_bench(folder, root, corrected, bench="sparam"):
    """BENCH (sparam or noise) in FOLDER on signoff's netlist, with the MIM overlap taken off
    when CORRECTED, and its figures."""
    from . import __main__ as figures_cli
    from .modelbench import SPICEINIT, run_deck

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "\n".join(SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{root}' )",)) + "\n")

    netlist = corrected_netlist(folder) if corrected else Path(os.environ["SIGNOFF_NETLIST"])
    deck = bench_deck(os.environ["SIGNOFF_HEADER"], netlist, root / "benches" / f"{bench}.sp")
    run_deck(folder, bench, deck)
    if bench == "sparam":
        return figures_cli.sparam_figures(argparse.Namespace(folder=folder))
    # as signoff/dapwing.toml measures the noise bench
    return figures_cli.noise_figures(argparse.Namespace(
        folder=folder, rs=50.0, freq=figures_cli.CENTRE, top="xdut", depth=2))


def corrected_netlist(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text, changes = correct(netlist.read_text())
    if not changes:
        raise MeasurementError(f"{netlist}: no MIM")
    path = folder / "cells_mimfix.spice"
    path.write_text(text)
    (folder / "corrections.md").write_text(corrections_table(changes) + "\n")
    return path


def run_model(folder, root, corrected=True, tanks_only=False):
    """The model bench in FOLDER on the corrected copy of signoff's netlist, or only its
    block runs and the tank fits in high gain when TANKS_ONLY."""
    from . import modelbench

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    folder.mkdir(parents=True, exist_ok=True)
    if corrected:
        os.environ["SIGNOFF_NETLIST"] = str(corrected_netlist(folder))
    if not tanks_only:
        return modelbench.run(folder, root)

    (folder / ".spiceinit").write_text(
        "\n".join(modelbench.SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{root}' )",)) + "\n")
    (folder / "probed.spice").write_text(modelbench.probed_subcircuit(root))
    control = modelbench.block_control(float(os.environ["SIGNOFF_VDD"]))
    modelbench.run_deck(folder, "blocks", modelbench.deck(root, "blocks", control))
    fit = modelbench.fit_range(folder, "hg")
    figures = {}
    for stage in modelbench.STAGE_NODES:
        figures[f"f0_{stage}_ghz"] = fit.tanks[stage].f_0 / 1e9
        figures[f"c{stage}_ff"] = fit.tanks[stage].capacitance * 1e15
        figures[f"l{stage}_nh"] = fit.tanks[stage].inductance * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dapwing.mimfix")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("sparam", "noise"):
        command = commands.add_parser(name, help=f"the {name} bench as a command bench")
        command.add_argument("folder", type=Path, help="run folder ($SIGNOFF_DIR)")
        command.add_argument("--magic", action="store_true",
                             help="leave Magic's extraction as it is")
    command = commands.add_parser("model", help="the model bench on the corrected copy")
    command.add_argument("folder", type=Path, help="run folder ($SIGNOFF_DIR)")
    command = commands.add_parser("tanks", help="the model bench's tank fits in high gain")
    command.add_argument("folder", type=Path, help="run folder ($SIGNOFF_DIR)")
    command.add_argument("--magic", action="store_true", help="leave Magic's extraction as it is")
    command = commands.add_parser("compare", help="figures of two bench folders and their change")
    command.add_argument("magic", type=Path)
    command.add_argument("fixed", type=Path)
    command.add_argument("--threshold", type=float, default=0.2)
    command.add_argument("--names", nargs="+", help="only these figures, in this order")
    command.add_argument("--table-only", action="store_true", help="no line on the moves")
    command.add_argument("--same", action="store_true",
                         help="fail unless every figure agrees within 1e-6 dB or 1e-6")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command in ("sparam", "noise", "model", "tanks"):
            folder, root = arguments.folder.resolve(), Path.cwd().resolve()
            if arguments.command == "model":
                figures = run_model(folder, root)
            elif arguments.command == "tanks":
                figures = run_model(folder, root, not arguments.magic, tanks_only=True)
            else:
                figures = run_bench(folder, root, not arguments.magic, arguments.command)
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise MeasurementError(f"{name} is not finite")
                print(f"{name} = {float(value)!r}")
        else:
            table, moved = difference_table(arguments.magic, arguments.fixed, arguments.names,
                                            threshold=arguments.threshold)
            if arguments.same:
                _, differ = difference_table(arguments.magic, arguments.fixed, threshold=1e-6,
                                             every=True)
                if differ:
                    name, corner, change = differ[0]
                    raise MeasurementError(
                        f"{arguments.magic} and {arguments.fixed} differ in {len(differ)} "
                        f"figures, first {name} at {corner} by {change:+.3g}")
            print(table)
            if arguments.table_only:
                return 0
            print()
            if moved:
                print(f"Figures in dB that move by more than {arguments.threshold} dB (marked *): "
                      + ", ".join(f"{name} at {corner} ({change:+.3f})"
                                  for name, corner, change in moved) + ".")
            else:
                print(f"No figure in dB moves by more than {arguments.threshold} dB.")
    except (MeasurementError, RawFileError, OSError, ValueError, KeyError) as error:
        print("dapwing.mimfix: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
