import numpy as np
import pytest

from dapwing import wakeup
from dapwing.errors import MeasurementError

TONE = 2.44e9
EMF = 6.3246e-3
FINAL = 0.5 * EMF * 10 ** (21 / 20)
SLEEP = FINAL / 1000


def settled(age):
    return np.full_like(age, FINAL)


def overshoot(age, inside=600e-9):
    # 1.5 times final at the edge, back inside +1 dB at exactly the given age
    span = inside / (1 - np.sqrt((10 ** (1 / 20) - 1) / 0.5))
    remaining = np.clip(1 - age / span, 0.0, None)
    return FINAL * (1 + 0.5 * remaining**2)


def quick(age):
    # back inside +1 dB at 300 ns and flat from 593 ns
    return overshoot(age, inside=300e-9)


def creeping(age):
    return FINAL * (1 - 0.2 * np.exp(-age / 5e-6))


def run(path, raw_writer, wakes, sleep=SLEEP, tone_on=0.0, awake=2.3e-6):
    """Synthetic wake-up run: 300 ns of sleep before each wake, with uneven time steps."""
    edges = [300e-9 + index * (awake + 300e-9) for index in range(len(wakes))]
    stop = edges[-1] + awake + 20e-9
    steps = np.random.default_rng(1).uniform(0.02, 0.06, int(stop * TONE / 0.03)) / TONE
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]

    enable = np.zeros_like(time)
    level = np.full_like(time, sleep)
    for edge, shape in zip(edges, wakes):
        enable += 1.8 * np.clip((time - edge) / 100e-12, 0, 1) * np.clip((edge + awake - time) / 100e-12, 0, 1)
        inside = (time >= edge) & (time < edge + awake)
        level[inside] = shape(time[inside] - edge)
    carrier = np.sin(2 * np.pi * TONE * time + 0.7)
    emf = EMF * np.sin(2 * np.pi * TONE * time) * (time >= tone_on)
    return raw_writer(path, {"time": time, "v(en)": enable, "v(emf)": emf, "v(rfout)": level * carrier})


def test_overshoot_settles_at_600_ns(tmp_path, raw_writer):
    (wake,) = wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [overshoot])], TONE)
    assert wake.wake == pytest.approx(600e-9, abs=3e-9)
    assert wake.gain_db == pytest.approx(21.0, abs=0.02)
    assert wake.edge == pytest.approx(300e-9 + 50e-12, abs=1e-12)


def test_two_wakes_give_worst_wake_and_smaller_gain(tmp_path, raw_writer):
    lower = lambda age: 0.97 * settled(age)
    wakes = wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [overshoot, lower])], TONE)
    assert [wake.wake * 1e9 for wake in wakes] == pytest.approx([600, 0], abs=3)
    assert min(wake.gain_db for wake in wakes) == pytest.approx(21 + 20 * np.log10(0.97), abs=0.02)


def test_flat_envelope_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="did not wake"):
        wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [settled], sleep=FINAL)], TONE)


def test_sleep_level_too_close_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="did not wake"):
        wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [settled], sleep=FINAL / 5)], TONE)


def test_still_rising_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="not settled"):
        wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [creeping], awake=2.05e-6)], TONE)


def test_finals_apart_fail(tmp_path, raw_writer):
    first = run(tmp_path / "wakeup_a.raw", raw_writer, [settled])
    second = run(tmp_path / "wakeup_b.raw", raw_writer, [lambda age: 1.07 * settled(age)])
    with pytest.raises(MeasurementError, match="differ by 0.59 dB"):
        wakeup.measure([first, second], TONE)


def test_tone_off_in_sleep_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="tone"):
        wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [settled], tone_on=290e-9)], TONE)


def test_short_awake_interval_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="lasts only"):
        wakeup.measure([run(tmp_path / "wakeup.raw", raw_writer, [settled], awake=1.5e-6)], TONE)


def test_shorter_awake_interval_when_asked(tmp_path, raw_writer):
    path = run(tmp_path / "wakeup.raw", raw_writer, [quick], awake=1.3e-6)
    with pytest.raises(MeasurementError, match="lasts only"):
        wakeup.measure([path], TONE)
    (wake,) = wakeup.measure([path], TONE, min_awake=1e-6)
    assert wake.wake == pytest.approx(300e-9, abs=3e-9)


def test_awake_interval_too_short_for_the_windows_fails(tmp_path, raw_writer):
    path = run(tmp_path / "wakeup.raw", raw_writer, [settled], awake=1.2e-6)
    with pytest.raises(MeasurementError, match="cannot hold"):
        wakeup.measure([path], TONE, min_awake=500e-9)


def test_cli_takes_the_awake_interval(tmp_path, raw_writer, capsys):
    from dapwing.__main__ import main

    run(tmp_path / "wakeup_change.raw", raw_writer, [quick], awake=1.3e-6)
    assert main(["wakeup", str(tmp_path)]) == 1
    assert "lasts only" in capsys.readouterr().err
    assert main(["wakeup", str(tmp_path), "--min-awake", "1e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wake_change_1_ns"]) == pytest.approx(300, abs=3)
    assert float(figures["gain_change_1_db"]) == pytest.approx(21.0, abs=0.02)
