"""Touchstone files of the amplifier from the sparam bench's runs."""

import re
from pathlib import Path

import numpy as np
import skrf

from . import sparams
from .errors import MeasurementError

RANGES = {
    "hg": "high gain (EN and HG high, LIN low)",
    "lg": "low gain (EN high, HG and LIN low)",
    "lin": "linear range (EN, HG and LIN high)",
    "lowest": "lowest range (EN and LIN high, HG low)",
}
CELL_LINE = re.compile(r"^\* (lna_\w+), (.+)$")
RUN_LINE = re.compile(r"^\* run at (.+)$")


def sweep(folder, mode, span):
    folder = Path(folder)
    first = folder / f"sparam_{mode}_{span}_p1.raw"
    second = folder / f"sparam_{mode}_{span}_p2.raw"
    for path in (first, second):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such run file")
    return sparams.two_port(first, second)


def merge(band, wide):
    """Both sweeps on one frequency axis, the band sweep standing in for the wide one inside it."""
    low, high = band.f[0], band.f[-1]
    if low < wide.f[0] or high > wide.f[-1]:
        raise MeasurementError(
            f"band sweep {low:.6g} to {high:.6g} Hz lies outside the wide sweep "
            f"{wide.f[0]:.6g} to {wide.f[-1]:.6g} Hz"
        )
    if not np.allclose(band.z0, 50.0) or not np.allclose(wide.z0, 50.0):
        raise MeasurementError("the sweeps are not both referred to 50 ohm")

    outside = (wide.f < low) | (wide.f > high)
    frequency = np.concatenate((wide.f[outside], band.f))
    s = np.concatenate((wide.s[outside], band.s))
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("merged sweep has repeated frequencies")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50.0)


def range_network(folder, mode):
    return merge(sweep(folder, mode, "band"), sweep(folder, mode, "wide"))


def run_conditions(folder):
    """The corner line of a run's deck, and each leaf cell with signoff's note on its netlist."""
    deck = Path(folder) / "run.sp"
    cells = Path(folder) / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file, so the run's netlist is unknown")

    conditions = None
    for line in deck.read_text().splitlines():
        match = RUN_LINE.match(line.strip())
        if match:
            conditions = match.group(1)
            break
    if conditions is None:
        raise MeasurementError(f"{deck}: no '* run at' line")

    leaves = {}
    for line in cells.read_text().splitlines():
        match = CELL_LINE.match(line.strip())
        if match:
            leaves[match.group(1)] = match.group(2)
    if not leaves:
        raise MeasurementError(f"{cells}: names no lna_ cell")
    return conditions, leaves


def netlist_kind(leaves):
    extracted = [name for name, note in leaves.items() if "extracted" in note]
    if len(extracted) == len(leaves):
        return "extracted layout"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + ", the other leaves schematic"


def header(network, corner, mode, folder, command):
    conditions, leaves = run_conditions(folder)
    notes = sorted(set(leaves.values()))
    return [
        f"Dapwing LNA S-parameters, {RANGES[mode]}, corner {corner} ({conditions})",
        f"{network.f.size} points from {network.f[0] / 1e9:.4g} to {network.f[-1] / 1e9:.4g} GHz, "
        "wide sweep merged with the 2.40 to 2.48 GHz band sweep, 50 ohm ports",
        f"Netlist: {netlist_kind(leaves)} ({'; '.join(notes)}: {', '.join(leaves)}), "
        "off-chip coils as lumped Q = 8 models, board bond wires included",
        f"Simulated by: {command}",
        f"Written by: python3 -m dapwing touchstone, from the runs in {folder}",
    ]


def write(network, path, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.comments = "\n".join(" " + line for line in comments)
    network.write_touchstone(path, skrf_comment=False)
    if not path.is_file():
        raise MeasurementError(f"{path}: not written")
    return path


def write_corners(bench_folder, output, corners, command):
    written = []
    for corner in corners:
        folder = Path(bench_folder) / corner
        for mode in RANGES:
            network = range_network(folder, mode)
            lines = header(network, corner, mode, folder, command)
            written.append(write(network, Path(output) / f"dapwing_{corner}_{mode}.s2p", lines))
    return written


def touchstone_text(arguments):
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise MeasurementError("no corner given")
    paths = write_corners(arguments.folder, arguments.output, corners, arguments.command)
    return "\n".join(str(path) for path in paths)


def add_command(commands):
    command = commands.add_parser("touchstone", help="2-port .s2p files from sparam runs")
    command.add_argument("folder", type=Path, metavar="DIR", help="sparam bench folder")
    command.add_argument("output", type=Path, metavar="OUTDIR")
    command.add_argument("--corners", required=True, help="comma-separated run names")
    command.add_argument("--command", required=True, help="the run's command, for the header")
    command.set_defaults(run=touchstone_text)
