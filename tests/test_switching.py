import math
from pathlib import Path

import numpy as np
import pytest

from dapwing import switching
from dapwing.__main__ import main
from dapwing.errors import MeasurementError

TONE = 2.44e9
SMALL = 6.3246e-3
LOUD = SMALL * 10 ** 0.75
EDGE = 300e-9
STOP = 1.5e-6
HIGH_DB = 20.98
LOW_DB = 9.74
BAND = 10 ** (1 / 20)


def amplitude(gain_db, emf):
    return 0.5 * emf * 10 ** (gain_db / 20)


def write_ac(path, s21_db):
    """One-point complex AC plot, S21 = 2 v(rfout) / v(emf) with v(emf) = 1."""
    rfout = 0.5 * 10 ** (s21_db / 20) * np.exp(1j * 0.3)
    table = np.array([[TONE + 0j, 1.0 + 0j, rfout]], dtype="<c16")
    header = "\n".join([
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: AC Analysis",
        "Flags: complex",
        "No. Variables: 3",
        "No. Points: 1",
        "Variables:",
        "\t0\tfrequency\tfrequency",
        "\t1\tv(emf)\tvoltage",
        "\t2\tv(rfout)\tvoltage",
        "Binary:",
    ]) + "\n"
    Path(path).write_bytes(header.encode() + table.tobytes())


def ramp(time, edge, start, stop):
    return start + (stop - start) * np.clip((time - edge) / 100e-12, 0.0, 1.0)


def run(folder, raw_writer, shape, before_db=HIGH_DB, after_db=LOW_DB, emf=SMALL,
        hg=(1.8, 0.0), lin=(0.0, 0.0), hg_edge=EDGE, lin_edge=EDGE, columns=None):
    """Synthetic switching run: the envelope is shape(age after the HG edge) times the tone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_ac(folder / "switch_ac_a.raw", before_db)
    write_ac(folder / "switch_ac_b.raw", after_db)

    steps = np.random.default_rng(2).uniform(0.02, 0.06, int(STOP * TONE / 0.03)) / TONE
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= STOP]
    level = np.full_like(time, amplitude(before_db, emf))
    later = time >= hg_edge
    level[later] = shape(time[later] - hg_edge)
    vectors = {
        "time": time,
        "v(hg)": ramp(time, hg_edge, *hg),
        "v(lin)": ramp(time, lin_edge, *lin),
        "v(emf)": emf * np.sin(2 * np.pi * TONE * time),
        "v(rfout)": level * np.sin(2 * np.pi * TONE * time + 0.7),
    }
    if columns is not None:
        vectors = {name: vectors[name] for name in columns}
    raw_writer(folder / "switch.raw", vectors)
    return folder


def step(to_db, emf=SMALL, delay=20e-9):
    def shape(age):
        return np.where(age < delay, amplitude(HIGH_DB, emf), amplitude(to_db, emf))
    return shape


def settling(from_db, to_db, tau, emf=SMALL):
    start, final = amplitude(from_db, emf), amplitude(to_db, emf)
    return lambda age: final + (start - final) * np.exp(-age / tau)


def test_clean_step_reads_its_delay(tmp_path, raw_writer):
    result = switching.measure(run(tmp_path, raw_writer, step(LOW_DB)), TONE)
    assert result.switch == pytest.approx(20e-9, abs=2e-9)
    assert result.edge == pytest.approx(EDGE + 50e-12, abs=1e-12)
    assert set(result.pins) == {"v(hg)"}
    assert result.step_db == pytest.approx(LOW_DB - HIGH_DB, abs=0.02)
    assert result.expected_step_db == pytest.approx(LOW_DB - HIGH_DB, abs=1e-9)
    assert result.gain_before_db == pytest.approx(HIGH_DB, abs=0.02)
    assert result.gain_after_db == pytest.approx(LOW_DB, abs=0.02)
    assert result.tone_dbm == pytest.approx(-40.0, abs=0.1)
    assert not result.loud


def test_exponential_step_down_reads_its_one_db_time(tmp_path, raw_writer):
    tau = 50e-9
    ratio = 10 ** ((HIGH_DB - LOW_DB) / 20)
    expected = tau * math.log((ratio - 1) / (BAND - 1))
    assert expected == pytest.approx(154e-9, abs=2e-9)
    result = switching.measure(run(tmp_path, raw_writer, settling(HIGH_DB, LOW_DB, tau)), TONE)
    assert result.switch == pytest.approx(expected, abs=3e-9)


def test_exponential_step_up_reads_its_one_db_time(tmp_path, raw_writer):
    tau = 80e-9
    ratio = 10 ** ((HIGH_DB - LOW_DB) / 20)
    expected = tau * math.log((1 - 1 / ratio) / (1 - 1 / BAND))
    folder = run(tmp_path, raw_writer, settling(LOW_DB, HIGH_DB, tau), before_db=LOW_DB,
                 after_db=HIGH_DB, hg=(0.0, 1.8))
    result = switching.measure(folder, TONE)
    assert result.switch == pytest.approx(expected, abs=3e-9)
    assert result.step_db == pytest.approx(HIGH_DB - LOW_DB, abs=0.02)


def test_overshoot_counts_until_it_falls_back_inside(tmp_path, raw_writer):
    # a fast rise past the final, then 1.6 times the final decaying back with 100 ns
    tau = 100e-9
    final = amplitude(HIGH_DB, SMALL)

    def shape(age):
        return np.where(age < 5e-9, amplitude(LOW_DB, SMALL), final * (1 + 0.6 * np.exp(-age / tau)))

    folder = run(tmp_path, raw_writer, shape, before_db=LOW_DB, after_db=HIGH_DB, hg=(0.0, 1.8))
    result = switching.measure(folder, TONE)
    assert result.switch == pytest.approx(tau * math.log(0.6 / (BAND - 1)), abs=3e-9)


def test_edge_that_changes_nothing_fails(tmp_path, raw_writer):
    with pytest.raises(MeasurementError, match="moved -?0.00 dB"):
        switching.measure(run(tmp_path, raw_writer, step(HIGH_DB)), TONE)


def test_states_alike_in_small_signal_fail(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(HIGH_DB), after_db=HIGH_DB)
    with pytest.raises(MeasurementError, match="differ by only"):
        switching.measure(folder, TONE)


def test_half_step_fails_with_the_small_tone(tmp_path, raw_writer):
    half = HIGH_DB - 0.5 * (HIGH_DB - LOW_DB)
    with pytest.raises(MeasurementError, match="where the small-signal runs step"):
        switching.measure(run(tmp_path, raw_writer, step(half)), TONE)


def test_step_just_inside_one_db_passes_and_just_outside_fails(tmp_path, raw_writer):
    inside = switching.measure(run(tmp_path / "in", raw_writer, step(LOW_DB + 0.9)), TONE)
    assert inside.step_db == pytest.approx(LOW_DB - HIGH_DB + 0.9, abs=0.02)
    with pytest.raises(MeasurementError, match="small-signal"):
        switching.measure(run(tmp_path / "out", raw_writer, step(LOW_DB - 1.1)), TONE)


@pytest.mark.parametrize("fraction, passes", [(0.55, True), (0.45, False)])
def test_compressed_edge_needs_half_the_step(tmp_path, raw_writer, fraction, passes):
    to_db = HIGH_DB - fraction * (HIGH_DB - LOW_DB)
    folder = run(tmp_path, raw_writer, step(to_db, emf=LOUD), emf=LOUD)
    if passes:
        result = switching.measure(folder, TONE)
        assert result.loud
        assert result.tone_dbm == pytest.approx(-25.0, abs=0.1)
        assert result.switch == pytest.approx(20e-9, abs=2e-9)
    else:
        with pytest.raises(MeasurementError, match="less than half"):
            switching.measure(folder, TONE)


@pytest.mark.parametrize("emf", [SMALL, LOUD])
def test_step_of_the_wrong_sign_fails(tmp_path, raw_writer, emf):
    folder = run(tmp_path, raw_writer, step(2 * HIGH_DB - LOW_DB, emf=emf), emf=emf)
    with pytest.raises(MeasurementError, match="moved 11.24 dB"):
        switching.measure(folder, TONE)


def test_tone_at_neither_level_fails(tmp_path, raw_writer):
    emf = SMALL * 10 ** (10 / 20)
    with pytest.raises(MeasurementError, match="-30.0. dBm, neither"):
        switching.measure(run(tmp_path, raw_writer, step(LOW_DB, emf=emf), emf=emf), TONE)


def test_still_settling_final_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, settling(HIGH_DB, LOW_DB - 0.3, 1.5e-6), after_db=LOW_DB + 0.5)
    with pytest.raises(MeasurementError, match="has not settled"):
        switching.measure(folder, TONE)


def test_drifting_old_state_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB))
    path = folder / "switch.raw"
    plot = switching.find_plot(path, ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)"))
    columns = {name: plot.real(name) for name in ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)")}
    time = columns["time"]
    columns["v(rfout)"] = columns["v(rfout)"] * np.where(time < EDGE, 1 + 0.1 * time / EDGE, 1.0)
    raw_writer(path, columns)
    with pytest.raises(MeasurementError, match="old state has not settled"):
        switching.measure(folder, TONE)


def test_no_pin_edge_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB), hg=(1.8, 1.8))
    with pytest.raises(MeasurementError, match="neither v\\(hg\\) nor v\\(lin\\) switches"):
        switching.measure(folder, TONE)


def test_pin_pulse_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB))
    path = folder / "switch.raw"
    plot = switching.find_plot(path, ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)"))
    columns = {name: plot.real(name) for name in ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)")}
    columns["v(hg)"] = np.where(columns["time"] > 900e-9, 1.8, columns["v(hg)"])
    raw_writer(path, columns)
    with pytest.raises(MeasurementError, match="2 times, not exactly once"):
        switching.measure(folder, TONE)


@pytest.mark.parametrize("hg_edge, lin_edge", [(EDGE, EDGE + 30e-9), (EDGE + 30e-9, EDGE)])
def test_both_pins_start_the_clock_at_the_earlier(tmp_path, raw_writer, hg_edge, lin_edge):
    # the envelope is timed from the HG edge, so the clock runs 30 ns longer when LIN leads
    folder = run(tmp_path, raw_writer, step(LOW_DB), lin=(0.0, 1.8), hg_edge=hg_edge, lin_edge=lin_edge)
    result = switching.measure(folder, TONE)
    assert result.edge == pytest.approx(min(hg_edge, lin_edge) + 50e-12, abs=1e-12)
    assert result.pins["v(lin)"] == pytest.approx(lin_edge + 50e-12, abs=1e-12)
    assert result.switch == pytest.approx(20e-9 + hg_edge - result.edge, abs=2e-9)


def test_missing_raw_files_fail(tmp_path, raw_writer):
    for name in ("switch.raw", "switch_ac_a.raw", "switch_ac_b.raw"):
        folder = run(tmp_path / name, raw_writer, step(LOW_DB))
        (folder / name).unlink()
        with pytest.raises(MeasurementError, match=name):
            switching.measure(folder, TONE)


def test_garbled_raw_file_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB))
    path = folder / "switch.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasurementError, match="truncated"):
        switching.measure(folder, TONE)


def test_missing_pin_vector_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB), columns=("time", "v(hg)", "v(emf)", "v(rfout)"))
    with pytest.raises(MeasurementError, match="v\\(lin\\)"):
        switching.measure(folder, TONE)


def test_not_a_number_fails(tmp_path, raw_writer):
    folder = run(tmp_path, raw_writer, step(LOW_DB))
    path = folder / "switch.raw"
    plot = switching.find_plot(path, ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)"))
    columns = {name: plot.real(name).copy() for name in ("time", "v(hg)", "v(lin)", "v(emf)", "v(rfout)")}
    columns["v(rfout)"][1000] = np.nan
    raw_writer(path, columns)
    with pytest.raises(MeasurementError, match="not finite"):
        switching.measure(folder, TONE)


def test_cli_prints_the_figures_and_fails_without_a_run(tmp_path, raw_writer, capsys):
    folder = run(tmp_path / "run", raw_writer, step(LOW_DB))
    assert main(["switch", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["switch_ns"] == pytest.approx(20.0, abs=2.0)
    assert figures["expected_step_db"] == pytest.approx(LOW_DB - HIGH_DB, abs=1e-6)
    assert figures["hg_edge_ns"] == pytest.approx(300.05, abs=0.01)
    assert "lin_edge_ns" not in figures

    (folder / "switch.raw").unlink()
    assert main(["switch", str(folder)]) == 1
    assert "switch.raw" in capsys.readouterr().err
