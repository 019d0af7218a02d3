"""Two-tone intermodulation: tone powers, IIP3 from one level and from a fit over levels."""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import spicelog
from .errors import MeasurementError
from .rawfile import RawFileError, find_plot
from .report import read_figures

TONES = (2.440e9, 2.441e9)
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
SAMPLES_PER_CYCLE = 16
WHOLE_TOLERANCE = 1e-6
FUNDAMENTAL_DRIFT_DB = 0.05
IM3_DRIFT_DB = 0.5
INPUT_BALANCE_DB = 0.1
SLOPE_LIMIT = 0.3
FIGURES = ("pin_dbm", "fund_dbm", "im3_dbm", "iip3_dbm")
RANGES = {"iip3_hg": "high", "iip3_lg": "low", "iip3_lin": "lin"}

# the linear range's floor per tone; the other ranges are recorded only
IIP3_FLOORS = {"lin": -10.0}


@dataclass
class Reading:
    pin_dbm: float
    fund_dbm: float
    im3_dbm: float
    fund_drift_db: float
    im3_drift_db: float

    @property
    def iip3_dbm(self):
        return iip3_from_level(self.pin_dbm, self.fund_dbm, self.im3_dbm)


def _dbm(watts):
    if not watts > 0.0:
        raise MeasurementError(f"tone power is {watts:.3g} W, so it cannot be given in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def products(tones=TONES):
    """The two fundamentals and the two third-order products below and above them."""
    low, high = sorted(tones)
    return (low, high), (2 * low - high, 2 * high - low)


def beat_period(tones=TONES):
    low, high = sorted(tones)
    spacing = high - low
    if not spacing > 0.0:
        raise MeasurementError("the two tones must differ in frequency")
    for tone in tones:
        cycles = tone / spacing
        if abs(cycles - round(cycles)) > WHOLE_TOLERANCE * cycles:
            raise MeasurementError(
                f"{tone:.9g} Hz is not a whole multiple of the tone spacing {spacing:.9g} Hz"
            )
    return 1.0 / spacing


def amplitudes(time, values, start, stop, frequencies, tones=TONES):
    """Peak amplitude at each frequency, from an FFT over [start, stop].

    The window must hold a whole number of beat periods, so that every product of the
    two tones falls exactly on a bin and nothing leaks.
    """
    period = beat_period(tones)
    periods = (stop - start) / period
    if periods < 0.5 or abs(periods - round(periods)) > WHOLE_TOLERANCE * periods:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {periods:.6g} beat periods of "
            f"{period:g} s, not a whole number"
        )
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)"
        )

    # Resample with a cubic spline (scipy) onto a uniform grid, because linear interpolation
    # (numpy) of 20 to 40 ps steps misread a -52 dBc IM3 by 0.5 dB.
    count = int(math.ceil((stop - start) * SAMPLES_PER_CYCLE * max(frequencies)))
    grid = start + (stop - start) * np.arange(count) / count
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    first, last = max(inside[0] - 3, 0), min(inside[-1] + 3, time.size - 1)
    spline = CubicSpline(time[first:last + 1], values[first:last + 1])
    spectrum = np.fft.rfft(spline(grid)) / count

    result = []
    for frequency in frequencies:
        index = frequency * (stop - start)
        if abs(index - round(index)) > WHOLE_TOLERANCE * index or round(index) >= spectrum.size:
            raise MeasurementError(f"{frequency:.9g} Hz falls on no bin of the window")
        result.append(2.0 * float(np.abs(spectrum[int(round(index))])))
    return result


def _window_reading(time, emf, output, start, stop, tones):
    fundamentals, thirds = products(tones)
    emf_tones = amplitudes(time, emf, start, stop, fundamentals, tones)
    output_tones = amplitudes(time, output, start, stop, fundamentals + thirds, tones)

    # available power of each tone from the source EMF
    source = [amplitude**2 / (8.0 * SOURCE_RESISTANCE) for amplitude in emf_tones]
    load = [amplitude**2 / (2.0 * LOAD_RESISTANCE) for amplitude in output_tones]
    balance = abs(_dbm(source[0]) - _dbm(source[1]))
    if balance > INPUT_BALANCE_DB:
        raise MeasurementError(f"the two input tones differ by {balance:.3f} dB")
    return (
        _dbm(float(np.mean(source))),
        _dbm(float(np.mean(load[:2]))),
        _dbm(float(np.mean(load[2:]))),
    )


def measure(path, windows, tones=TONES):
    """Read the last of two or more successive windows, checked against the one before it."""
    if len(windows) < 2:
        raise MeasurementError("give at least two windows, so that settling can be checked")
    if any(later[0] < earlier[1] for earlier, later in zip(windows, windows[1:])):
        raise MeasurementError("the windows must follow one another without overlapping")
    try:
        plot = find_plot(path, ("time", "v(emf)", "v(rfout)"))
    except RawFileError as error:
        raise MeasurementError(str(error)) from None
    time = plot.real("time")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not strictly increasing")
    emf, output = plot.real("v(emf)"), plot.real("v(rfout)")

    readings = [_window_reading(time, emf, output, start, stop, tones) for start, stop in windows]
    (_, fund_before, im3_before), (pin, fund, im3) = readings[-2], readings[-1]
    fund_drift, im3_drift = fund - fund_before, im3 - im3_before
    if abs(fund_drift) > FUNDAMENTAL_DRIFT_DB:
        raise MeasurementError(
            f"{path}: the output fundamental moved {fund_drift:+.3f} dB from one window to the "
            "next, so the amplifier has not settled"
        )
    if abs(im3_drift) > IM3_DRIFT_DB:
        raise MeasurementError(
            f"{path}: the output IM3 moved {im3_drift:+.3f} dB from one window to the next, "
            "so it has not settled or is below the simulation's accuracy"
        )
    return Reading(pin, fund, im3, fund_drift, im3_drift)


def iip3_from_level(pin_dbm, fund_dbm, im3_dbm):
    return pin_dbm + 0.5 * (fund_dbm - im3_dbm)


@dataclass
class Fit:
    iip3_dbm: float
    im3_slope: float
    fund_slope: float


def fit(pins, fundamentals, thirds):
    """IIP3 where the slope-1 line through the fundamentals meets the slope-3 line through
    the IM3 readings, with the slopes of free straight-line fits beside it."""
    pins, fundamentals, thirds = (np.asarray(values, dtype=float) for values in (pins, fundamentals, thirds))
    if pins.size < 2 or np.ptp(pins) < 1.0:
        raise MeasurementError("a fit needs at least two levels at least 1 dB apart")
    gain = np.mean(fundamentals - pins)
    intercept = np.mean(thirds - 3.0 * pins)
    return Fit(
        iip3_dbm=float(0.5 * (gain - intercept)),
        im3_slope=float(np.polyfit(pins, thirds, 1)[0]),
        fund_slope=float(np.polyfit(pins, fundamentals, 1)[0]),
    )


def twotone_figures(arguments):
    spicelog.check_transient_log(arguments.folder / "run.log")
    windows = [tuple(window) for window in arguments.window]
    reading = measure(arguments.folder / "iip3.raw", windows)
    return {
        "pin_dbm": reading.pin_dbm,
        "fund_dbm": reading.fund_dbm,
        "im3_dbm": reading.im3_dbm,
        "iip3_dbm": reading.iip3_dbm,
        "fund_drift_db": reading.fund_drift_db,
        "im3_drift_db": reading.im3_drift_db,
    }


# run folders are named CORNER_PARAMETER_VALUE by signoff sim --at
def _level_folders(bench_folder, corner, parameter):
    pattern = re.compile(rf"{re.escape(corner)}_{re.escape(parameter)}_(-?[0-9.eE+-]+)")
    found = {}
    for folder in bench_folder.glob(f"{corner}_{parameter}_*"):
        match = pattern.fullmatch(folder.name)
        if match:
            found[float(match.group(1))] = folder
    return found


def _run_figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        return None, "no figures (the simulation or its post script failed)"
    try:
        figures = read_figures(log)
    except MeasurementError:
        lines = log.read_text(errors="replace").strip().splitlines()
        return None, lines[-1] if lines else "post script failed"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return None, f"no {' or '.join(missing)}"
    return figures, "ok"


def table_rows(spec_folder, corners, parameter, values, benches=tuple(RANGES)):
    """One row per corner, range and level, and one fit row per corner and range."""
    rows = []
    for bench in benches:
        gain_range = RANGES[bench]
        for corner in corners:
            folders = _level_folders(Path(spec_folder) / bench, corner, parameter)
            levels = []
            for value in values:
                folder = folders.get(value)
                if folder is None:
                    figures, status = None, "no run folder"
                else:
                    figures, status = _run_figures(folder)
                row = {"corner": corner, "range": gain_range, "level": f"{parameter}={value:g}", "status": status}
                if figures:
                    row.update({name: figures[name] for name in FIGURES})
                    levels.append(figures)
                rows.append(row)

            row = {"corner": corner, "range": gain_range, "level": "fit"}
            if len(levels) != len(values):
                row["status"] = f"{len(values) - len(levels)} of {len(values)} levels failed"
            else:
                result = fit(
                    [figures["pin_dbm"] for figures in levels],
                    [figures["fund_dbm"] for figures in levels],
                    [figures["im3_dbm"] for figures in levels],
                )
                row.update(iip3_dbm=result.iip3_dbm, im3_slope=result.im3_slope, fund_slope=result.fund_slope)
                floor = IIP3_FLOORS.get(gain_range)
                if abs(result.im3_slope - 3.0) > SLOPE_LIMIT:
                    row["status"] = (
                        f"IM3 slope {result.im3_slope:.2f} is outside "
                        f"{3 - SLOPE_LIMIT:g} to {3 + SLOPE_LIMIT:g}"
                    )
                elif floor is not None and result.iip3_dbm < floor:
                    row["status"] = f"IIP3 {result.iip3_dbm:.2f} dBm is below {floor:g} dBm"
                else:
                    row["status"] = "ok"
            rows.append(row)
    return rows


COLUMNS = ("corner", "range", "level", "status", *FIGURES, "im3_slope", "fund_slope")


def write_table(arguments):
    """Print the CSV of every run, then fail if any row is not ok."""
    parameter, _, text = arguments.at.partition("=")
    values = [float(value) for value in text.split(",") if value]
    if not parameter or not values:
        raise MeasurementError(f"--at must read NAME=V1,V2,..., not '{arguments.at}'")
    benches = arguments.benches.split(",")
    unknown = [bench for bench in benches if bench not in RANGES]
    if unknown:
        raise MeasurementError(f"no two-tone bench is named {', '.join(unknown)}")
    rows = table_rows(arguments.folder, arguments.corners.split(","), parameter, values, benches)

    writer = csv.DictWriter(sys.stdout, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({
            key: f"{value:.3f}" if isinstance(value, float) else value
            for key, value in row.items()
        })
    sys.stdout.flush()

    failed = [row for row in rows if row["status"] != "ok"]
    if failed:
        raise MeasurementError(f"{len(failed)} of {len(rows)} rows are not ok")
    return {}


def add_commands(commands):
    command = commands.add_parser("twotone", help="tone powers and IIP3 of one two-tone run")
    command.add_argument(
        "--window", nargs=2, type=float, action="append", required=True,
        metavar=("T0", "T1"), help="successive FFT windows of whole beat periods (s)",
    )
    command.add_argument("folder", type=Path, metavar="DIR", help="run folder")
    command.set_defaults(run=twotone_figures)

    command = commands.add_parser("iip3", help="CSV of the two-tone runs with a fit per corner and range")
    command.add_argument("folder", type=Path, metavar="DIR", help="signoff's spec folder")
    command.add_argument("--corners", required=True, help="corners, with commas between them")
    command.add_argument("--at", required=True, metavar="NAME=VALUES", help="the swept level parameter")
    command.add_argument("--benches", default=",".join(RANGES), help="two-tone benches, with commas between them")
    command.set_defaults(run=write_table)
