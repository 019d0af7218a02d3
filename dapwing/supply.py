"""Delivered supply current and power from a transient."""

import numpy as np

from .errors import MeasurementError
from .rawfile import find_plot

# A delivered current below this is a sign error in the bench, not a leakage.
WRONG_SIGN_LIMIT = -1e-9


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the run "
            f"({time[0]:g} to {time[-1]:g} s)"
        )
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"window {start:g} to {stop:g} s holds no time points")

    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def _delivered(path, source, others=()):
    plot = find_plot(path, ("time", f"i({source})", *others))
    time = plot.real("time")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    # ngspice gives the current into the source's positive node
    return plot, time, -plot.real(f"i({source})")


def _check_sign(path, current, start, stop):
    if current < WRONG_SIGN_LIMIT:
        raise MeasurementError(
            f"{path}: delivered current is {current:.4g} A over {start:g} to {stop:g} s, "
            "so the supply sinks current (wrong sign)"
        )


def delivered_currents(path, windows, source="vsupply"):
    """Mean delivered current of each window, in A."""
    _, time, current = _delivered(path, source)
    means = []
    for start, stop in windows:
        mean = window_mean(time, current, start, stop)
        _check_sign(path, mean, start, stop)
        means.append(mean)
    return means


def branch_means(path, window, branches):
    """Mean of each branch current over a window, in A, as ngspice gives it."""
    plot = find_plot(path, ("time", *(f"i({branch})" for branch in branches)))
    time = plot.real("time")
    start, stop = window
    return [window_mean(time, plot.real(f"i({branch})"), start, stop) for branch in branches]


def delivered_power(path, window, node="supply", source="vsupply"):
    """Mean of v(node) times the delivered current over a window, in W."""
    plot, time, current = _delivered(path, source, (f"v({node})",))
    voltage = plot.real(f"v({node})")
    start, stop = window
    _check_sign(path, window_mean(time, current, start, stop), start, stop)
    return window_mean(time, voltage * current, start, stop)
