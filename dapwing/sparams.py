"""S-parameters, stability and band figures from the two AC runs of a two-port."""

import numpy as np
import skrf

from .errors import MeasurementError
from .rawfile import RawFileError, find_plot


PORT_VECTORS = ("frequency", "v(port1)", "v(port2)")


def _ac_run(path):
    plot = find_plot(path, PORT_VECTORS)
    frequency = plot.real("frequency")
    if not plot.complex:
        raise RawFileError(f"{path}: plot '{plot.name}' is not an AC plot")
    return frequency, plot.vector("v(port1)"), plot.vector("v(port2)")


def two_port(port1_run, port2_run, z0=50.0, emf=1.0):
    """Network from a run with port 1 driven and a run with port 2 driven.

    Each port is z0 fed by a source of the given EMF on the driven side, and
    the raw files hold the voltages on the DUT side of the port resistors.
    """
    frequency, v1_a, v2_a = _ac_run(port1_run)
    frequency_b, v1_b, v2_b = _ac_run(port2_run)
    if frequency.shape != frequency_b.shape or not np.allclose(
        frequency, frequency_b, rtol=1e-12, atol=0.0
    ):
        raise MeasurementError(
            f"{port1_run} and {port2_run} do not share one frequency sweep"
        )
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{port1_run}: frequencies are not increasing")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v1_a / emf - 1.0
    s[:, 1, 0] = 2.0 * v2_a / emf
    s[:, 1, 1] = 2.0 * v2_b / emf - 1.0
    s[:, 0, 1] = 2.0 * v1_b / emf
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0
    )


def delta(network):
    s = network.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollet_k(network):
    s = network.s
    magnitude = np.abs(delta(network))
    numerator = 1.0 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + magnitude**2
    with np.errstate(divide="ignore"):
        return numerator / (2.0 * np.abs(s[:, 0, 1] * s[:, 1, 0]))


def _band(network, low, high, tolerance=1.0):
    frequency = network.f
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if not np.any(inside):
        raise MeasurementError(
            f"no sweep point between {low:.6g} and {high:.6g} Hz "
            f"(sweep is {frequency[0]:.6g} to {frequency[-1]:.6g} Hz)"
        )
    return inside


def s_db_at(network, row, column, frequency, tolerance=1.0):
    distance = np.abs(network.f - frequency)
    index = int(np.argmin(distance))
    if distance[index] > tolerance:
        raise MeasurementError(
            f"no sweep point within {tolerance:g} Hz of {frequency:.9g} Hz "
            f"(nearest is {network.f[index]:.9g} Hz)"
        )
    return float(network.s_db[index, row, column])


def s21_db_at(network, frequency, tolerance=1.0):
    return s_db_at(network, 1, 0, frequency, tolerance)


def s_db_max(network, row, column, low, high):
    inside = _band(network, low, high)
    return float(np.max(network.s_db[inside, row, column]))


def k_min(network, low, high):
    inside = _band(network, low, high)
    return float(np.min(rollet_k(network)[inside]))


def delta_max(network, low, high):
    inside = _band(network, low, high)
    return float(np.max(np.abs(delta(network))[inside]))
