"""Settling time of the output envelope after an HG or LIN edge while awake."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .rawfile import RawFileError, find_plot
from .wakeup import envelope

PINS = ("v(hg)", "v(lin)")
MIN_PIN_SWING = 0.5
BAND_DB = 1.0
FINAL_SPAN = 100e-9

# The wake's drift test fits the 1.2 us after the edge: its earlier window starts 600 ns after
# the edge, six times the 100 ns aim, and a tail that still leaves 0.15 dB in the final window
# moves it by 0.1 dB unless its time constant is over 1 us. An exponential settling of an 11 dB
# step slower than about 370 ns therefore reads the whole run after the edge, a lower bound.
DRIFT_LAG = 500e-9
DRIFT_LIMIT_DB = 0.1

# The old state has only 300 ns from the operating point, so its two windows sit 150 ns apart.
BEFORE_SPAN = 100e-9
BEFORE_GAP = 5e-9
BEFORE_LAG = 150e-9

MIN_EXPECTED_STEP_DB = 3.0
SMALL_TONE_DBM = -40.0
LOUD_TONE_DBM = -25.0
# The envelope reads a 2.44 GHz tone about 0.3 dB low at the decks' 40 ps step limit, because the
# samples are interpolated linearly onto its grid, so the two tone levels get 1 dB each side.
TONE_TOLERANCE_DB = 1.0
TONE_STEADY_DB = 0.1
SMALL_STEP_TOLERANCE_DB = 1.0
LOUD_STEP_FRACTION = 0.5
SOURCE_OHMS = 50.0
FREQUENCY_TOLERANCE = 1e6


@dataclass
class Switch:
    edge: float
    pins: dict = field(default_factory=dict)
    switch: float = math.nan
    tone_dbm: float = math.nan
    loud: bool = False
    s21_before_db: float = math.nan
    s21_after_db: float = math.nan
    gain_before_db: float = math.nan
    gain_after_db: float = math.nan
    step_db: float = math.nan
    before_drift_db: float = math.nan
    final_drift_db: float = math.nan
    settled: bool = True
    final: float = math.nan

    @property
    def expected_step_db(self):
        return self.s21_after_db - self.s21_before_db


def _db(ratio):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 20.0 * np.log10(ratio)


def _plot(path, names):
    try:
        plot = find_plot(path, names)
        vectors = {name: plot.vector(name) for name in names}
    except RawFileError as error:
        raise MeasurementError(str(error)) from None
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: vector '{name}' holds a value that is not finite")
    return vectors


def small_signal_s21_db(path, tone):
    """S21 in dB from the one-point AC run, with 50 ohm ports driven from v(emf)."""
    vectors = _plot(path, ("frequency", "v(emf)", "v(rfout)"))
    frequency = np.real(vectors["frequency"])
    if frequency.size != 1:
        raise MeasurementError(f"{path}: expected one frequency point, found {frequency.size}")
    if abs(frequency[0] - tone) > FREQUENCY_TOLERANCE:
        raise MeasurementError(
            f"{path}: the run is at {frequency[0] / 1e9:.4f} GHz, not at the tone's "
            f"{tone / 1e9:.4f} GHz"
        )
    source = complex(vectors["v(emf)"][0])
    if source == 0:
        raise MeasurementError(f"{path}: v(emf) is zero")
    return float(_db(abs(2.0 * complex(vectors["v(rfout)"][0]) / source)))


def pin_edges(path, time, pins):
    """One half-swing crossing for every pin that moves."""
    edges = {}
    for name, values in pins.items():
        low, high = float(np.min(values)), float(np.max(values))
        if high - low < MIN_PIN_SWING:
            continue
        threshold = 0.5 * (low + high)
        above = values >= threshold
        index = np.nonzero(above[1:] != above[:-1])[0]
        if index.size != 1:
            raise MeasurementError(
                f"{path}: {name} crosses half its swing {index.size} times, not exactly once"
            )
        before, after = values[index[0]], values[index[0] + 1]
        fraction = (threshold - before) / (after - before)
        edges[name] = float(time[index[0]] + fraction * (time[index[0] + 1] - time[index[0]]))
    if not edges:
        raise MeasurementError(f"{path}: neither v(hg) nor v(lin) switches")
    return edges


def _mean(times, values, start, stop, path, what):
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(
            f"{path}: {what} window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside "
            "the envelope"
        )
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise MeasurementError(f"{path}: {what} window holds no envelope points")
    return float(np.mean(values[inside]))


def tone_dbm(amplitude):
    """Available power of a source of this peak EMF behind 50 ohm."""
    return float(10.0 * np.log10(amplitude**2 / (8.0 * SOURCE_OHMS) / 1e-3))


def measure(folder, tone=2.44e9):
    folder = Path(folder)
    s21_before = small_signal_s21_db(folder / "switch_ac_a.raw", tone)
    s21_after = small_signal_s21_db(folder / "switch_ac_b.raw", tone)

    path = folder / "switch.raw"
    vectors = _plot(path, ("time",) + PINS + ("v(emf)", "v(rfout)"))
    time = np.real(vectors["time"])
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not strictly increasing")
    pins = pin_edges(path, time, {name: np.real(vectors[name]) for name in PINS})

    # The earliest pin edge starts the clock when both pins move.
    result = Switch(edge=min(pins.values()), pins=pins)
    result.s21_before_db, result.s21_after_db = s21_before, s21_after
    edge = result.edge
    expected = result.expected_step_db
    if abs(expected) < MIN_EXPECTED_STEP_DB:
        raise MeasurementError(
            f"{folder}: the two small-signal runs differ by only {expected:.2f} dB, so the "
            "edge does not change the state"
        )

    times, output = envelope(time, np.real(vectors["v(rfout)"]), tone)
    _, source = envelope(time, np.real(vectors["v(emf)"]), tone)
    end = times[-1]

    # old level just before the edge, and its drift
    before_stop = edge - BEFORE_GAP
    before = _mean(times, output, before_stop - BEFORE_SPAN, before_stop, path, "before")
    earlier = _mean(
        times, output, before_stop - BEFORE_SPAN - BEFORE_LAG, before_stop - BEFORE_LAG,
        path, "drift before the edge",
    )
    result.before_drift_db = float(_db(before / earlier))
    if not abs(result.before_drift_db) <= DRIFT_LIMIT_DB:
        raise MeasurementError(
            f"{path}: the level before the edge moved {result.before_drift_db:.3f} dB over "
            f"{BEFORE_LAG * 1e9:.0f} ns, so the old state has not settled"
        )

    # new final and its drift
    final = _mean(times, output, end - FINAL_SPAN, end, path, "final")
    if end - FINAL_SPAN - DRIFT_LAG < edge:
        raise MeasurementError(
            f"{path}: the run ends {(end - edge) * 1e9:.0f} ns after the edge, too soon for "
            "the final's drift test"
        )
    earlier = _mean(times, output, end - FINAL_SPAN - DRIFT_LAG, end - DRIFT_LAG, path, "drift")
    result.final = final
    result.final_drift_db = float(_db(final / earlier))

    # tone level, steady over the run
    tone_before = _mean(times, source, before_stop - BEFORE_SPAN, before_stop, path, "before")
    tone_final = _mean(times, source, end - FINAL_SPAN, end, path, "final")
    if not (tone_before > 0.0 and tone_final > 0.0):
        raise MeasurementError(f"{path}: the tone is off")
    if abs(_db(tone_final / tone_before)) > TONE_STEADY_DB:
        raise MeasurementError(f"{path}: the tone's level changes across the edge")
    result.tone_dbm = tone_dbm(tone_final)
    if abs(result.tone_dbm - SMALL_TONE_DBM) <= TONE_TOLERANCE_DB:
        result.loud = False
    elif abs(result.tone_dbm - LOUD_TONE_DBM) <= TONE_TOLERANCE_DB:
        result.loud = True
    else:
        raise MeasurementError(
            f"{path}: the tone is {result.tone_dbm:.2f} dBm, neither {SMALL_TONE_DBM:g} nor "
            f"{LOUD_TONE_DBM:g} dBm"
        )

    # the step against the small-signal runs
    result.gain_before_db = float(_db(before / (0.5 * tone_before)))
    result.gain_after_db = float(_db(final / (0.5 * tone_final)))
    result.step_db = float(_db(final / before)) if before > 0.0 else math.inf
    # A switch still moving toward its new state at the end reads the whole run, a lower bound,
    # so that a slow edge fails the row by its figure. One that has not moved is refused.
    if not abs(result.final_drift_db) <= DRIFT_LIMIT_DB:
        moved = float(_db(final / before))
        if not (moved * expected > 0.0 and abs(moved) >= BAND_DB
                and result.final_drift_db * expected > 0.0):
            raise MeasurementError(
                f"{path}: the new final moved {result.final_drift_db:.3f} dB over its last "
                f"{DRIFT_LAG * 1e9:.0f} ns, so it has not settled, and not toward the new state"
            )
        result.settled = False
        result.switch = float(end - edge)
        return result

    step = result.step_db
    if result.loud:
        if not (step * expected > 0.0 and abs(step) >= LOUD_STEP_FRACTION * abs(expected)):
            raise MeasurementError(
                f"{path}: the envelope moved {step:.2f} dB with the {LOUD_TONE_DBM:g} dBm tone, "
                f"less than half of the small-signal step of {expected:.2f} dB"
            )
    elif not abs(step - expected) <= SMALL_STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{path}: the envelope moved {step:.2f} dB where the small-signal runs step "
            f"{expected:.2f} dB"
        )

    # last instant outside the band
    after = times >= edge
    span_times = times[after]
    error = np.abs(_db(output[after] / final)) - BAND_DB
    outside = np.nonzero(~(error <= 0.0))[0]
    if outside.size == 0:
        raise MeasurementError(
            f"{path}: the envelope is inside 1 dB of its new final at the edge, so the step "
            "came before it"
        )
    last = outside[-1]
    if last == error.size - 1:
        raise MeasurementError(f"{path}: the envelope is outside 1 dB of its final at the end")
    fraction = error[last] / (error[last] - error[last + 1])
    settled = span_times[last] + fraction * (span_times[last + 1] - span_times[last])
    result.switch = float(settled - edge)
    return result
