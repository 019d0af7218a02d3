"""Wake-up time and settled gain from the tone envelope of a transient."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .rawfile import find_plot

SAMPLES_PER_CYCLE = 32
AVERAGED_CYCLES = 4
BAND_DB = 1.0
MIN_AWAKE = 2e-6
FINAL_SPAN = 100e-9
DRIFT_LAG = 500e-9
DRIFT_LIMIT_DB = 0.1
SLEEP_START = 100e-9
SLEEP_STOP = 5e-9
MIN_RISE_DB = 20.0
TONE_LIMIT_DB = 1.0
FINALS_LIMIT_DB = 0.5


@dataclass
class Wake:
    path: Path
    edge: float
    wake: float
    final: float
    sleep: float
    gain_db: float


def _db(ratio):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def envelope(time, values, tone):
    """Tone amplitude by I/Q demodulation, averaged over a whole number of cycles.

    Returns the centre times of the averaging windows and the amplitude there.
    """
    step = 1.0 / (tone * SAMPLES_PER_CYCLE)
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    width = SAMPLES_PER_CYCLE * AVERAGED_CYCLES
    if count <= width:
        raise MeasurementError("run is shorter than the envelope's averaging window")

    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, values)
    phase = 2.0 * np.pi * tone * (grid - time[0])
    inphase = _moving_mean(samples * np.cos(phase), width)
    quadrature = _moving_mean(samples * np.sin(phase), width)
    centres = grid[: inphase.size] + 0.5 * (width - 1) * step
    return centres, 2.0 * np.hypot(inphase, quadrature)


def _moving_mean(values, width):
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def _crossings(time, values, threshold, rising):
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        index = np.nonzero((before >= threshold) & (after < threshold))[0]
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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


def enable_edges(path, time, enable):
    """Rising and falling EN edges at half its swing."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low < 0.1:
        raise MeasurementError(f"{path}: v(en) does not switch")
    threshold = 0.5 * (low + high)
    return (_crossings(time, enable, threshold, True),
            _crossings(time, enable, threshold, False))


def wakes_in_file(path, tone=2.44e9, min_awake=MIN_AWAKE):
    plot = find_plot(path, ("time", "v(en)", "v(emf)", "v(rfout)"))
    time = plot.real("time")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    rising, falling = enable_edges(path, time, plot.real("v(en)"))
    if rising.size == 0:
        raise MeasurementError(f"{path}: v(en) never rises")

    times, output = envelope(time, plot.real("v(rfout)"), tone)
    _, source = envelope(time, plot.real("v(emf)"), tone)

    # Envelope points whose averaging window reaches past EN falling are left out.
    half_window = 0.5 * AVERAGED_CYCLES / tone

    wakes = []
    for edge in rising:
        later = falling[falling > edge]
        end = min(later[0] - half_window if later.size else times[-1], times[-1])
        if end - edge < min_awake:
            raise MeasurementError(
                f"{path}: awake interval after EN rises at {edge * 1e9:.1f} ns lasts only "
                f"{(end - edge) * 1e9:.1f} ns"
            )

        # settled level and its drift
        final = _mean(times, output, end - FINAL_SPAN, end, path, "final")
        earlier = _mean(
            times, output, end - FINAL_SPAN - DRIFT_LAG, end - DRIFT_LAG, path, "drift"
        )
        drift = float(_db(final / earlier))
        if abs(drift) > DRIFT_LIMIT_DB:
            raise MeasurementError(
                f"{path}: final after EN rises at {edge * 1e9:.1f} ns moved {drift:.3f} dB "
                "over its last 500 ns, so it has not settled"
            )

        # sleep level with the tone on
        sleep = _mean(times, output, edge - SLEEP_START, edge - SLEEP_STOP, path, "sleep")
        tone_final = _mean(times, source, end - FINAL_SPAN, end, path, "final")
        tone_sleep = _mean(times, source, edge - SLEEP_START, edge - SLEEP_STOP, path, "sleep")
        if not tone_final > 0.0 or abs(_db(tone_sleep / tone_final)) > TONE_LIMIT_DB:
            raise MeasurementError(
                f"{path}: the tone before EN rises at {edge * 1e9:.1f} ns is not on at the "
                "level it has at the final"
            )
        rise = float(_db(final / sleep)) if sleep > 0.0 else math.inf
        if rise < MIN_RISE_DB:
            raise MeasurementError(
                f"{path}: final after EN rises at {edge * 1e9:.1f} ns is only {rise:.1f} dB "
                "above the sleep level, so the amplifier did not wake"
            )

        # last instant outside the band
        awake = (times >= edge) & (times <= end)
        span_times = times[awake]
        error = np.abs(_db(output[awake] / final)) - BAND_DB
        outside = np.nonzero(error > 0.0)[0]
        if outside.size == 0:
            settled = edge
        elif outside[-1] == error.size - 1:
            settled = end
        else:
            last = outside[-1]
            fraction = error[last] / (error[last] - error[last + 1])
            settled = span_times[last] + fraction * (span_times[last + 1] - span_times[last])

        gain = float(_db(final / (0.5 * tone_final)))
        wakes.append(Wake(Path(path), float(edge), float(settled - edge), final, sleep, gain))
    return wakes


def measure(paths, tone=2.44e9, min_awake=MIN_AWAKE):
    """Every wake of one bench, checked against each other.

    A deck that cannot afford the sign-off wakes' 2 us awake may pass a shorter min_awake. The
    final and drift windows stay the same.
    """
    paths = list(paths)
    if not paths:
        raise MeasurementError("no wake-up raw files")
    if min_awake < FINAL_SPAN + DRIFT_LAG:
        raise MeasurementError(
            f"an awake interval of {min_awake * 1e9:.0f} ns cannot hold the final and drift windows"
        )
    wakes = [wake for path in paths for wake in wakes_in_file(path, tone, min_awake)]
    finals = [wake.final for wake in wakes]
    spread = float(_db(max(finals) / min(finals)))
    if spread > FINALS_LIMIT_DB:
        raise MeasurementError(
            f"finals of one bench differ by {spread:.2f} dB, more than {FINALS_LIMIT_DB} dB"
        )
    return wakes
