"""Ring-down of the stage drains after a kick, from the envelope of their RF ringing."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import fft, ndimage, signal

from . import spicelog
from .errors import MeasurementError
from .rawfile import find_plot

NODES = ("xdut.d1", "xdut.d2", "xdut.d3")
RANGES = ("hg", "lg", "lin", "lowest")
SPAN = 300e-9
PEAK_SPAN = 20e-9
LEVEL_SPAN = 10e-9
GUARD = 10e-9
QUIET_START = 14e-9
QUIET_STOP = 5e-9
STEP = 5e-12
SMOOTHING = 1e-9
HIGHPASS = 0.1e9
FILTER_ORDER = 4
MIN_HEADROOM_DB = 40.0


@dataclass
class Ringdown:
    node: str
    kick: float
    peak: float
    level: float
    floor: float

    @property
    def fall_db(self):
        # The level is never read below the pre-kick floor, so the fall cannot run past the
        # headroom and a pass is never read off the simulator's noise.
        return 20.0 * math.log10(self.peak / max(self.level, self.floor))


def kick_time(time, kick, path):
    """First rising crossing of the kick's control at half its swing."""
    low, high = float(np.min(kick)), float(np.max(kick))
    if not high - low > 0.1 * max(abs(low), abs(high), 1e-12):
        raise MeasurementError(f"{path}: v(kick) does not switch, so the kick never came")
    threshold = 0.5 * (low + high)
    above = kick >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasurementError(f"{path}: v(kick) never rises, so the kick never came")
    first = index[0]
    fraction = (threshold - kick[first]) / (kick[first + 1] - kick[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def envelope(time, values, kick):
    """Envelope of the high-passed node voltage on a uniform grid."""
    grid = np.arange(time[0], time[-1], STEP)
    samples = np.interp(grid, time, values)
    quiet = (grid >= kick - QUIET_START) & (grid <= kick - QUIET_STOP)
    samples = samples - np.mean(samples[quiet])

    nyquist = 0.5 / STEP
    sections = signal.butter(FILTER_ORDER, HIGHPASS / nyquist, btype="highpass", output="sos")
    filtered = signal.sosfilt(sections, samples)

    # zero-padded, so that a large swing at the end does not wrap round onto the quiet start
    padded = signal.hilbert(filtered, N=fft.next_fast_len(2 * filtered.size))
    magnitude = np.abs(padded[: filtered.size])

    # The analytic signal overshoots by about 9 % for a nanosecond after an abrupt onset, so the
    # envelope is its mean over 1 ns.
    return grid, ndimage.uniform_filter1d(magnitude, int(round(SMOOTHING / STEP)))


def _largest(grid, values, start, stop):
    inside = (grid >= start) & (grid <= stop)
    return float(np.max(values[inside]))


def ringdowns(path, nodes=NODES):
    """The ring-down of each node of one run."""
    plot = find_plot(path, ("time", "v(kick)", *(f"v({node})" for node in nodes)))
    time = plot.real("time")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not strictly increasing")
    kick = kick_time(time, plot.real("v(kick)"), path)

    if kick - QUIET_START < time[0]:
        raise MeasurementError(
            f"{path}: the kick at {kick * 1e9:.1f} ns comes less than "
            f"{QUIET_START * 1e9:.0f} ns after the record starts"
        )
    needed = kick + SPAN + LEVEL_SPAN + GUARD
    if time[-1] < needed:
        raise MeasurementError(
            f"{path}: the record ends {(time[-1] - kick) * 1e9:.1f} ns after the kick, short of "
            f"the {(needed - kick) * 1e9:.0f} ns the fall needs"
        )

    results = []
    for node in nodes:
        grid, level = envelope(time, plot.real(f"v({node})"), kick)
        result = Ringdown(
            node=node,
            kick=kick,
            peak=_largest(grid, level, kick, kick + PEAK_SPAN),
            level=_largest(grid, level, kick + SPAN, kick + SPAN + LEVEL_SPAN),
            floor=_largest(grid, level, kick - QUIET_START, kick - QUIET_STOP),
        )
        if not result.peak > 0.0:
            raise MeasurementError(f"{path}: {node} does not ring after the kick")
        headroom = 20.0 * math.log10(result.peak / result.floor) if result.floor > 0 else math.inf
        if headroom < MIN_HEADROOM_DB:
            raise MeasurementError(
                f"{path}: {node} rings only {headroom:.1f} dB above its envelope before the "
                f"kick, less than the {MIN_HEADROOM_DB:g} dB the fall needs"
            )
        results.append(result)
    return results


def kick_figures(arguments):
    folder = arguments.folder
    spicelog.check_transient_log(folder / "run.log")

    falls = {}
    for gain_range in RANGES:
        for result in ringdowns(folder / f"kick_{gain_range}.raw"):
            name = result.node.rsplit(".", 1)[-1]
            falls[f"ringdown_{gain_range}_{name}_db"] = result.fall_db
    return {"ringdown_db": min(falls.values()), **falls}


def add_command(commands):
    command = commands.add_parser("kick", help="ring-down of D1, D2 and D3 after a kick")
    command.add_argument("folder", type=Path, metavar="DIR", help="run folder")
    command.set_defaults(run=kick_figures)
