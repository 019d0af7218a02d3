"""Dapwing's behavioural model: stage gains, Friis noise, cold wake-up and IIP3."""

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


def block_factor(density, r_source, gain_to_output):
    """F of a block from its own devices' output noise: 1 + N / (4 k T0 R_s |A|^2), where A
    carries a source of resistance R_s at the block's input to the output."""
    if not (math.isfinite(density) and density >= 0.0 and r_source > 0.0
            and abs(gain_to_output) > 0.0):
        raise MeasurementError(f"block noise {density:.4g} V^2/Hz, source {r_source:.4g} ohm and "
                               f"gain {abs(gain_to_output):.4g} give no noise factor")
    return 1.0 + density / (4.0 * BOLTZMANN * T0 * r_source * abs(gain_to_output) ** 2)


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


def node_capacitance(frequency, admittance):
    """Capacitance and conductance of a node from its admittance at a low frequency."""
    admittance = complex(admittance)
    capacitance = admittance.imag / (2.0 * math.pi * frequency)
    if not (math.isfinite(capacitance) and capacitance > 0.0 and admittance.real > 0.0):
        raise MeasurementError(f"node admittance {admittance:.4g} S is not a capacitor and a "
                               "conductance to ground")
    return capacitance, admittance.real


@dataclass
class HeldNode:
    """A held node charging from 0 V: slew at current/capacitance, then settle with tau."""

    final: float
    current: float
    capacitance: float
    tau: float

    def __post_init__(self):
        values = (self.final, self.current, self.capacitance, self.tau)
        if not all(math.isfinite(value) and value > 0.0 for value in values):
            raise MeasurementError(
                f"held node needs positive final, current, capacitance and tau, got {values}")

    @property
    def slew_rate(self):
        return self.current / self.capacitance

    @property
    def knee(self):
        """Distance from final where the slew hands over to the exponential."""
        return min(self.final, self.slew_rate * self.tau)

    @property
    def slew_time(self):
        return (self.final - self.knee) / self.slew_rate

    def error(self, time):
        """Distance below final at a time after the wake, never negative."""
        time = np.asarray(time, dtype=float)
        slewing = self.final - self.slew_rate * time
        settling = self.knee * np.exp(-np.maximum(time - self.slew_time, 0.0) / self.tau)
        return np.where(time < self.slew_time, slewing, settling)

    def time_to(self, tolerance):
        """Time until the node is within tolerance of final."""
        if tolerance >= self.final:
            return 0.0
        if tolerance >= self.knee:
            return (self.final - tolerance) / self.slew_rate
        return self.slew_time + self.tau * math.log(self.knee / tolerance)


def gain_cost(offsets, losses):
    """Gain lost (dB, positive) against a node's distance below final (negative above it),
    piecewise linear and held at the end values."""
    offsets = np.asarray(offsets, dtype=float)
    losses = np.abs(np.asarray(losses, dtype=float))
    if (offsets.size < 2 or offsets.size != losses.size or not np.all(np.isfinite(offsets))
            or not np.all(np.isfinite(losses))):
        raise MeasurementError("gain cost needs two or more finite offsets and losses")
    if np.any(np.diff(offsets) <= 0.0):
        raise MeasurementError("gain cost offsets must rise")
    return lambda error: np.interp(error, offsets, losses)


def one_db_offset(offsets, losses, band_db=1.0):
    """Smallest distance below final that costs band_db, or inf if no offset does."""
    offsets = np.asarray(offsets, dtype=float)
    losses = np.abs(np.asarray(losses, dtype=float))
    below = offsets >= 0.0
    offsets, losses = offsets[below], losses[below]
    above = np.nonzero(losses >= band_db)[0]
    if above.size == 0:
        return math.inf
    index = int(above[0])
    if index == 0:
        return float(offsets[0])
    fraction = (band_db - losses[index - 1]) / (losses[index] - losses[index - 1])
    return float(offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1]))


@dataclass
class ChargedNode:
    """A held node charged by the net current its circuit pushes into it at each voltage,
    with its stage's gate (gate_capacitance) behind a resistor lagging it by lag."""

    final: float
    capacitance: float
    voltages: np.ndarray
    currents: np.ndarray
    lag: float = 0.0
    gate_capacitance: float = 0.0

    def __post_init__(self):
        self.voltages = np.asarray(self.voltages, dtype=float)
        self.currents = np.asarray(self.currents, dtype=float)
        if (self.voltages.size < 2 or self.voltages.size != self.currents.size
                or not np.all(np.isfinite(self.voltages)) or not np.all(np.isfinite(self.currents))
                or np.any(np.diff(self.voltages) <= 0.0)):
            raise MeasurementError("charging current needs two or more finite points at "
                                   "rising voltages")
        if not (math.isfinite(self.capacitance) and self.capacitance > 0.0
                and math.isfinite(self.lag) and self.lag >= 0.0
                and math.isfinite(self.gate_capacitance) and self.gate_capacitance >= 0.0):
            raise MeasurementError(f"held node needs a positive capacitance and a lag of 0 or "
                                   f"more, got {self.capacitance} F and {self.lag} s")

    def current(self, voltage):
        return np.interp(voltage, self.voltages, self.currents)

    @property
    def tau(self):
        """Small-signal constant C/g at the operating point, gate included."""
        slope = -np.gradient(self.currents, self.voltages)
        conductance = float(np.interp(self.final, self.voltages, slope))
        total = self.capacitance + self.gate_capacitance
        return total / conductance if conductance > 0.0 else math.inf

    @classmethod
    def slew_then_settle(cls, node, lag=0.0):
        """The charging current of a HeldNode: its full current up to the knee, then the
        conductance C/tau."""
        voltages = np.unique([-node.final, 0.0, node.final - node.knee, node.final,
                              2.0 * node.final])
        currents = np.minimum(node.current, node.capacitance / node.tau * (node.final - voltages))
        return cls(node.final, node.capacitance, voltages, currents, lag)


def trajectories(nodes, start, couplings=None, step=0.1e-9, stop=5e-6):
    """Held-node voltages and the voltages of the gates behind them after the wake.

    C dv/dt = I(v - shift) - C_gate dg/dt, where I is the node's charging current and shift,
    for each coupling (node, other, shift), is what the other node's present voltage adds to
    its operating point. The gate follows with dg/dt = (v - g) / lag.
    """
    count = len(nodes)
    if len(start) != count:
        raise MeasurementError("trajectories need one start voltage per held node")
    times = np.arange(0.0, stop + 0.5 * step, step)
    voltages = np.empty((times.size, count))
    gates = np.empty((times.size, count))
    voltage = np.array(start, dtype=float)
    gate = voltage.copy()
    capacitance = np.array([node.capacitance for node in nodes])
    gate_capacitance = np.array([node.gate_capacitance for node in nodes])
    direct = np.array([node.lag == 0.0 for node in nodes])
    follow = np.array([1.0 - math.exp(-step / node.lag) if node.lag > 0.0 else 1.0
                       for node in nodes])
    for index in range(times.size):
        voltages[index], gates[index] = voltage, gate
        shift = np.zeros(count)
        for node, other, move in couplings or ():
            shift[node] += float(move(voltage[other]))
        current = np.array([node.current(voltage[number] - shift[number])
                            for number, node in enumerate(nodes)])
        moved = (voltage - gate) * follow
        voltage = voltage + (current * step - gate_capacitance * moved) / capacitance
        gate = np.where(direct, voltage, gate + moved)
    return times, voltages, gates


def settled_time(times, cost, band_db=1.0):
    """Last instant the total gain cost is above band_db, 0 if it never is."""
    excess = np.asarray(cost, dtype=float) - band_db
    outside = np.nonzero(excess > 0.0)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == excess.size - 1:
        raise MeasurementError(f"held nodes still cost more than {band_db} dB at "
                               f"{times[-1] * 1e9:.0f} ns")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def wake_time(nodes, costs, start=None, couplings=None, band_db=1.0, step=0.1e-9):
    """Wake time of the held nodes from start (0 V by default): the last instant the gain
    costs of their gates, added, lie above band_db."""
    if len(nodes) != len(costs) or not nodes:
        raise MeasurementError("wake time needs one gain cost per held node")
    start = [0.0] * len(nodes) if start is None else start
    times, _, gates = trajectories(nodes, start, couplings, step=step)
    total = sum(cost(node.final - gates[:, index])
                for index, (node, cost) in enumerate(zip(nodes, costs)))
    return settled_time(times, total, band_db)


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
