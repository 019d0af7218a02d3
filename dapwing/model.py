"""Dapwing's behavioural model: stage gains, Friis noise, wake-up constant and IIP3."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
COIL_Q = 8.0
COIL_Q_FREQUENCY = 2.44e9

# input network


def input_gain(z_lg, z_in, r_s=R_SOURCE):
    """V(G1) / V(emf): the source, Lg with its loss, and the core's own input impedance."""
    return z_in / (r_s + z_lg + z_in)


# stages


def coil_loss(inductance, q=COIL_Q, frequency=COIL_Q_FREQUENCY):
    """Series resistance of an off-chip coil of the given Q."""
    return 2.0 * math.pi * frequency * inductance / q


def tank(frequency, inductance, capacitance, r_p):
    """Coil with its series loss, in parallel with C and R_p."""
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    coil = coil_loss(inductance) + 1j * omega * inductance
    return 1.0 / (1.0 / r_p + 1j * omega * capacitance + 1.0 / coil)


def transconductance(frequency, g_m, f_c, tau):
    """g_m at f_c (complex), with a constant delay tau across the band."""
    frequency = np.asarray(frequency, dtype=float)
    return g_m * np.exp(-2j * math.pi * (frequency - f_c) * tau)


def output_section(frequency, c_out, r_series, r_load=R_SOURCE):
    """V(RFOUT) / V(D3): Cout and its series loss into the load."""
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    return r_load / (r_load + r_series + 1.0 / (1j * omega * c_out))


def output_from_ratio(ratio, frequency, r_load=R_SOURCE):
    """Cout and its series loss from V(RFOUT) / V(D3) at one frequency."""
    z_series = r_load / ratio - r_load
    c_out = -1.0 / (2.0 * math.pi * frequency * z_series.imag)
    return c_out, z_series.real


@dataclass
class TankFit:
    inductance: float
    capacitance: float
    r_p: float
    residual: float

    def __call__(self, frequency):
        return tank(frequency, self.inductance, self.capacitance, self.r_p)

    @property
    def f_0(self):
        return 1.0 / (2.0 * math.pi * math.sqrt(self.inductance * self.capacitance))


def fit_tank(frequency, impedance):
    """L, C and R_p of a tank from its impedance over a band.

    The coil's loss follows from its Q, and for a given L the rest of the admittance
    gives G_p and C by linear least squares, so only L is searched. The residual is the
    largest |fit / data - 1| over the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 4 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasurementError("tank fit needs four or more finite, non-zero impedance points")
    omega = 2.0 * math.pi * frequency
    admittance = 1.0 / impedance

    def shunt(inductance):
        rest = admittance - 1.0 / (coil_loss(inductance) + 1j * omega * inductance)
        conductance = float(np.mean(rest.real))
        capacitance = float(np.dot(rest.imag, omega) / np.dot(omega, omega))
        return capacitance, conductance

    def error(log_inductance):
        inductance = math.exp(log_inductance)
        capacitance, conductance = shunt(inductance)
        ratio = tank(frequency, inductance, capacitance, 1.0 / conductance) / impedance - 1.0
        return float(np.sum(np.abs(ratio) ** 2))

    grid = np.log(np.geomspace(0.3e-9, 100e-9, 121))
    best = int(np.argmin([error(value) for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    result = minimize_scalar(error, bounds=(low, high), method="bounded",
                             options={"xatol": 1e-9})
    inductance = math.exp(result.x)
    capacitance, conductance = shunt(inductance)
    if conductance <= 0.0 or capacitance <= 0.0:
        raise MeasurementError(
            f"tank fit gives C = {capacitance:.3g} F and G_p = {conductance:.3g} S")
    fit = TankFit(inductance, capacitance, 1.0 / conductance, 0.0)
    fit.residual = float(np.max(np.abs(fit(frequency) / impedance - 1.0)))
    return fit


def fit_transconductance(frequency, g_m, f_c):
    """Complex g_m at f_c and the delay that carries its phase across the band."""
    frequency = np.asarray(frequency, dtype=float)
    g_m = np.asarray(g_m, dtype=complex)
    centre = int(np.argmin(np.abs(frequency - f_c)))
    if abs(frequency[centre] - f_c) > 1.0:
        raise MeasurementError(f"no point at {f_c:.6g} Hz for g_m")
    phase = np.unwrap(np.angle(g_m))
    tau = -np.polyfit(2.0 * math.pi * frequency, phase, 1)[0]
    return complex(g_m[centre]), float(tau)


def s21(input_network, stage_gains, output_ratio):
    """S21 into a matched load: 2 V(RFOUT) / V(emf)."""
    return 2.0 * input_network * np.prod(stage_gains, axis=0) * output_ratio


# noise


def lossy_line_factor(r_loss, temperature, r_s=R_SOURCE):
    """F of a series loss r_loss at its own temperature, from source r_s."""
    return 1.0 + (temperature / T0) * r_loss / r_s


def available_gain(voltage_gain, r_source, r_output):
    """Available gain of a stage between nodes of source resistances r_source and r_output."""
    return abs(voltage_gain) ** 2 * r_source / r_output


def friis(factors, gains):
    """Cascade noise factor: F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..."""
    if len(gains) < len(factors) - 1:
        raise MeasurementError("Friis needs one available gain per stage but the last")
    total = factors[0]
    gain = 1.0
    for index in range(1, len(factors)):
        gain *= gains[index - 1]
        total += (factors[index] - 1.0) / gain
    return total


# wake-up


def elmore_delay(frequency, transfer):
    """First-order time constant of a low-pass transfer from its phase at a low frequency."""
    ratio = transfer / transfer.real if transfer.real != 0.0 else math.nan
    return -math.atan2(ratio.imag, ratio.real) / (2.0 * math.pi * frequency)


def wake_time(tau, final, one_db):
    """Time for a node charging from 0 V towards final to come within one_db of it."""
    if not 0.0 < one_db < abs(final):
        raise MeasurementError(f"1 dB step of {one_db:.3g} V does not fit in {final:.3g} V")
    return tau * math.log(abs(final) / one_db)


# compression


def cubic_ratio(gain_small, gain_large, amplitude_small, amplitude_large):
    """(3/4) a3/a1 of y = a1 x + a3 x^3 from the fundamental gain at two amplitudes."""
    compression = abs(gain_large) / abs(gain_small)
    return (compression - 1.0) / (amplitude_large**2 - compression * amplitude_small**2)


def intercept_amplitude(cubic):
    """Input amplitude of the third-order intercept, sqrt(4/3 |a1/a3|)."""
    if cubic == 0.0 or not math.isfinite(cubic):
        raise MeasurementError("third-order coefficient is zero or not finite")
    return 1.0 / math.sqrt(abs(cubic))


def cascade_intercept(gains_before, intercepts):
    """Input IIP3 amplitude: 1/A^2 = sum of A_before,k^2 / A_IIP3,k^2."""
    total = sum(abs(gain) ** 2 / intercept**2 for gain, intercept in zip(gains_before, intercepts))
    return 1.0 / math.sqrt(total)


def amplitude_to_dbm(amplitude, r_s=R_SOURCE):
    """Power of an incident wave of peak voltage amplitude into r_s."""
    return 10.0 * math.log10(amplitude**2 / (2.0 * r_s) / 1e-3)
