import csv
import math
import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES

from dapwing import twotone
from dapwing.__main__ import main
from dapwing.errors import MeasurementError

# the cubic of tests/cases/twotone_cubic.cir
A1 = 10.0
A3 = -1333.3333333333333
A_IIP3 = math.sqrt(4 / 3 * abs(A1 / A3))
WINDOWS = [(0.2e-6, 1.2e-6), (1.2e-6, 2.2e-6)]
OK_LOG = "Initial Transient Solution\n--------------------------\n\nNo. of Data Rows : 50251\n"


def dbm(amplitude, resistance=50.0):
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def hand(emf):
    """Per-tone input power, fundamental and IM3 of the cubic at a matched input."""
    amplitude = emf / 2
    fundamental = A1 * amplitude + 9 / 4 * A3 * amplitude**3
    third = 3 / 4 * A3 * amplitude**3
    return dbm(amplitude), dbm(fundamental), dbm(third)


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(
        [shutil.which("ngspice") or "ngspice", "-b", str(CASES / "twotone_cubic.cir")],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_hand_iip3_is_minus_10_dbm():
    assert dbm(A_IIP3) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("number, emf", [(1, 0.005), (2, 0.01), (3, 0.02)])
def test_cubic_levels(cubic, number, emf):
    reading = twotone.measure(cubic / f"twotone_{number}.raw", WINDOWS)
    pin, fundamental, third = hand(emf)
    assert reading.pin_dbm == pytest.approx(pin, abs=0.01)
    assert reading.fund_dbm == pytest.approx(fundamental, abs=0.01)
    assert reading.im3_dbm == pytest.approx(third, abs=0.01)
    assert reading.iip3_dbm == pytest.approx(pin + (fundamental - third) / 2, abs=0.01)
    assert abs(reading.fund_drift_db) < 1e-3 and abs(reading.im3_drift_db) < 1e-3


def test_cubic_fit_meets_the_hand_iip3(cubic):
    readings = [twotone.measure(cubic / f"twotone_{number}.raw", WINDOWS) for number in (1, 2, 3)]
    result = twotone.fit(
        [reading.pin_dbm for reading in readings],
        [reading.fund_dbm for reading in readings],
        [reading.im3_dbm for reading in readings],
    )
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)
    # the fundamental's own compression (9/4 a3 A^3) pulls the fit below -10 dBm by about 0.1 dB
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.15)
    assert readings[0].iip3_dbm == pytest.approx(-10.0, abs=0.02)


def test_fit_of_ideal_lines():
    pins = [-50.0, -45.0, -40.0]
    result = twotone.fit(pins, [pin + 20 for pin in pins], [3 * pin + 40 for pin in pins])
    assert result.iip3_dbm == pytest.approx(-10.0)
    assert result.im3_slope == pytest.approx(3.0)
    assert result.fund_slope == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="two levels"):
        twotone.fit([-40.0], [-20.0], [-80.0])


def test_window_of_no_whole_beat_periods_fails(cubic):
    with pytest.raises(MeasurementError, match="not a whole number"):
        twotone.measure(cubic / "twotone_2.raw", [(0.2e-6, 1.15e-6), (1.2e-6, 2.2e-6)])
    with pytest.raises(MeasurementError, match="outside the run"):
        twotone.measure(cubic / "twotone_2.raw", [(0.1e-6, 1.1e-6), (1.1e-6, 2.1e-6)])
    with pytest.raises(MeasurementError, match="two windows"):
        twotone.measure(cubic / "twotone_2.raw", WINDOWS[1:])
    with pytest.raises(MeasurementError, match="overlapping"):
        twotone.measure(cubic / "twotone_2.raw", WINDOWS[::-1])


def synthetic(path, raw_writer, gain, seed=1):
    """The cubic's two-tone output with uneven time steps and a gain that may still move."""
    steps = np.random.default_rng(seed).uniform(20e-12, 40e-12, 80000)
    time = 0.19e-6 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 2.2e-6]
    time[-1] = 2.2e-6
    amplitude = 0.005
    tones = amplitude * (np.sin(2 * np.pi * 2.440e9 * time) + np.sin(2 * np.pi * 2.441e9 * time))
    output = gain(time) * (A1 * tones + A3 * tones**3)
    return raw_writer(path, {"time": time, "v(emf)": 2 * tones, "v(rfout)": output})


def test_uneven_steps_are_resampled_accurately(tmp_path, raw_writer):
    reading = twotone.measure(synthetic(tmp_path / "iip3.raw", raw_writer, np.ones_like), WINDOWS)
    pin, fundamental, third = hand(0.01)
    assert reading.im3_dbm == pytest.approx(third, abs=0.02)
    assert reading.fund_dbm == pytest.approx(fundamental, abs=0.01)


def test_unsettled_gain_fails(tmp_path, raw_writer):
    rising = lambda time: 1 - 0.5 * np.exp(-time / 0.4e-6)
    path = synthetic(tmp_path / "iip3.raw", raw_writer, rising)
    with pytest.raises(MeasurementError, match="has not settled"):
        twotone.measure(path, WINDOWS)


def test_garbled_raw_fails(cubic, tmp_path):
    data = (cubic / "twotone_2.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(MeasurementError, match="garbled|Points|header|point"):
        twotone.measure(garbled, WINDOWS)
    garbled.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasurementError, match="truncated"):
        twotone.measure(garbled, WINDOWS)


def run_folder(cubic, folder, log):
    folder.mkdir(parents=True)
    shutil.copy(cubic / "twotone_2.raw", folder / "iip3.raw")
    (folder / "run.log").write_text(log)
    return folder


WINDOW_ARGUMENTS = ["--window", "0.2e-6", "1.2e-6", "--window", "1.2e-6", "2.2e-6"]


def test_cli_prints_the_figures(cubic, tmp_path, capsys):
    folder = run_folder(cubic, tmp_path / "run", OK_LOG)
    assert main(["twotone", str(folder), *WINDOW_ARGUMENTS]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["pin_dbm", "fund_dbm", "im3_dbm", "iip3_dbm", "fund_drift_db", "im3_drift_db"]
    assert float(lines["iip3_dbm"]) == pytest.approx(-10.035, abs=0.01)


@pytest.mark.parametrize("log", [
    OK_LOG.replace("Initial Transient Solution", "Warning: source stepping failed\nNote: Transient op started"),
    "No. of Data Rows : 50251\n",
])
def test_cli_refuses_a_failed_operating_point(cubic, tmp_path, capsys, log):
    folder = run_folder(cubic, tmp_path / "run", log)
    assert main(["twotone", str(folder), *WINDOW_ARGUMENTS]) == 1
    captured = capsys.readouterr()
    assert "operating point" in captured.err or "initial transient solution" in captured.err
    assert captured.out == ""


def spec_folder(root, broken=(), benches=(("iip3_hg", -50.0), ("iip3_lg", -40.0))):
    """signoff's folders for two corners, the ranges given and three levels, with post.log figures."""
    for bench, offset in benches:
        for corner in ("tt", "ss_hot"):
            for backoff in (0.0, 5.0, 10.0):
                folder = root / bench / f"{corner}_backoff_{backoff}"
                folder.mkdir(parents=True)
                if (bench, corner, backoff) in broken:
                    continue
                pin = offset - backoff
                figures = {"pin_dbm": pin, "fund_dbm": pin + 20, "im3_dbm": 3 * pin + 40, "iip3_dbm": -10.0}
                (folder / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return root


def table(capsys, root, benches="iip3_hg,iip3_lg"):
    status = main(["iip3", str(root), "--corners", "tt,ss_hot", "--at", "backoff=0,5,10", "--benches", benches])
    captured = capsys.readouterr()
    rows = list(csv.reader(captured.out.splitlines()))
    return status, rows, captured.err


def test_table_of_good_runs(tmp_path, capsys):
    status, rows, _ = table(capsys, spec_folder(tmp_path))
    assert status == 0
    assert rows[0] == list(twotone.COLUMNS)
    assert len(rows) == 1 + 2 * 2 * 4
    fits = [row for row in rows if row[2] == "fit"]
    assert len(fits) == 4
    for row in fits:
        assert row[3] == "ok" and float(row[7]) == pytest.approx(-10.0) and float(row[8]) == pytest.approx(3.0)


def test_table_records_a_failed_run_and_exits_non_zero(tmp_path, capsys):
    root = spec_folder(tmp_path, broken={("iip3_lg", "ss_hot", 5.0)})
    status, rows, error = table(capsys, root)
    assert status == 1
    assert "2 of 16 rows are not ok" in error
    failed = [row for row in rows if row[:2] == ["ss_hot", "low"]]
    assert failed[1][2:] == ["backoff=5", "no figures (the simulation or its post script failed)", "", "", "", "", "", ""]
    assert failed[3][2:4] == ["fit", "1 of 3 levels failed"]


def test_table_flags_a_slope_far_from_3(tmp_path, capsys):
    root = spec_folder(tmp_path)
    log = root / "iip3_hg" / "tt_backoff_10.0" / "post.log"
    log.write_text(log.read_text().replace("im3_dbm = -140.0", "im3_dbm = -120.0"))
    status, rows, _ = table(capsys, root)
    assert status == 1
    assert rows[4][3].startswith("IM3 slope 1.")


def test_table_gives_the_post_script_error(tmp_path, capsys):
    root = spec_folder(tmp_path)
    log = root / "iip3_hg" / "tt_backoff_5.0" / "post.log"
    log.write_text("dapwing: the output fundamental moved +0.100 dB, so the amplifier has not settled\n")
    status, rows, _ = table(capsys, root)
    assert status == 1
    assert rows[2][3] == "dapwing: the output fundamental moved +0.100 dB, so the amplifier has not settled"
    assert rows[2][4:] == [""] * 6


def test_linear_range_fit_must_reach_its_floor(tmp_path, capsys):
    # ideal lines with IIP3 of -10 dBm, moved to -9 and -11 dBm by the IM3 offset
    for offset, passes in ((-2.0, True), (2.0, False)):
        root = spec_folder(tmp_path / f"offset_{offset:g}", benches=(("iip3_lin", -20.0),))
        for log in root.glob("iip3_lin/*/post.log"):
            text = log.read_text().splitlines()
            figures = dict(line.split(" = ") for line in text)
            figures["im3_dbm"] = repr(float(figures["im3_dbm"]) + offset)
            log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        status, rows, _ = table(capsys, root, benches="iip3_lin")
        fits = [row for row in rows if row[2] == "fit"]
        assert [row[1] for row in fits] == ["lin", "lin"]
        assert float(fits[0][7]) == pytest.approx(-10.0 - offset / 2)
        if passes:
            assert status == 0 and fits[0][3] == "ok"
        else:
            assert status == 1 and fits[0][3] == "IIP3 -11.00 dBm is below -10 dBm"


def test_table_refuses_an_unknown_bench(tmp_path, capsys):
    status, _, error = table(capsys, spec_folder(tmp_path), benches="iip3_hg,iip3_mid")
    assert status == 1
    assert "iip3_mid" in error


def test_missing_linear_runs_fail(tmp_path, capsys):
    status, rows, _ = table(capsys, spec_folder(tmp_path), benches="iip3_hg,iip3_lin")
    assert status == 1
    assert [row[3] for row in rows if row[1] == "lin" and row[2] != "fit"] == ["no run folder"] * 6
