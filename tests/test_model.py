import math
import shutil

import numpy as np
import pytest

from dapwing import model, modelbench
from dapwing.errors import MeasurementError
from dapwing.rawfile import RawFileError


def test_cascade_intercept_worked_by_hand():
    # stages with IIP3 of 1, 2 and 5 V and gains of 10 then 5 in front of the next:
    # 1/A^2 = 1/1 + 10^2/2^2 + 50^2/5^2 = 126, so A = 89.09 mV, -11.00 dBm into 50 ohm
    amplitude = model.cascade_intercept([1.0, 10.0, 50.0], [1.0, 2.0, 5.0])
    assert amplitude == pytest.approx(1.0 / math.sqrt(126.0))
    assert model.amplitude_to_dbm(amplitude) == pytest.approx(-11.004, abs=1e-3)


def test_cubic_stage_intercept():
    a1, a3 = 10.0, -40.0
    time = np.linspace(0.0, 1e-9, 4001)

    def gain(amplitude):
        x = amplitude * np.cos(2 * math.pi * 1e9 * time)
        y = a1 * x + a3 * x**3
        return 2.0 * np.trapezoid(y * np.cos(2 * math.pi * 1e9 * time), time) / 1e-9 / amplitude

    cubic = model.cubic_ratio(gain(0.002), gain(0.05), 0.002, 0.05)
    assert cubic == pytest.approx(0.75 * a3 / a1, rel=1e-6)
    assert model.intercept_amplitude(cubic) == pytest.approx(math.sqrt(4 / 3 * abs(a1 / a3)))


def test_fundamental_on_an_uneven_time_grid():
    rng = np.random.default_rng(7)
    steps = rng.uniform(1e-12, 5e-12, 12000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= modelbench.TRAN_STOP]
    time[-1] = modelbench.TRAN_STOP
    values = 0.3 + 0.02 * np.cos(2 * math.pi * 2.44e9 * time + 0.4)
    phasor = modelbench.fundamental(time, values)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_fundamental_refuses_a_short_run():
    time = np.linspace(0.0, 5e-9, 2001)
    with pytest.raises(MeasurementError):
        modelbench.fundamental(time, np.sin(2 * math.pi * 2.44e9 * time))


def test_friis_worked_by_hand():
    # F = 2 + (3 - 1)/10 + (5 - 1)/(10 * 20) = 2.22
    assert model.friis([2.0, 3.0, 5.0], [10.0, 20.0]) == pytest.approx(2.22)


def test_lossy_input_coil():
    # 11.3 ohm in series with 50 ohm at 290 K: F = 1.226
    assert model.lossy_line_factor(11.3, model.T0) == pytest.approx(1.226)


def test_tank_fit_recovers_its_parts():
    frequency = np.linspace(2.38e9, 2.50e9, 13)
    impedance = model.tank(frequency, 7e-9, 0.55e-12, 600.0)
    fit = model.fit_tank(frequency, impedance)
    assert fit.inductance == pytest.approx(7e-9, rel=1e-4)
    assert fit.capacitance == pytest.approx(0.55e-12, rel=1e-4)
    assert fit.r_p == pytest.approx(600.0, rel=1e-4)
    assert fit.residual < 1e-6


def test_tank_fit_refuses_a_negative_resistance():
    frequency = np.linspace(2.38e9, 2.50e9, 13)
    impedance = model.tank(frequency, 7e-9, 0.55e-12, -600.0)
    with pytest.raises(MeasurementError):
        model.fit_tank(frequency, impedance)


def test_unilateral_cascade_s21():
    # 1 V of EMF, 0.5 V at G1, stage gains 4, 2 and 3, half of D3 at the output: S21 = 12
    assert model.s21(0.5, [4.0, 2.0, 3.0], 0.5) == pytest.approx(12.0)


def test_output_section_round_trip():
    ratio = complex(model.output_section(2.44e9, 0.36e-12, 0.75))
    c_out, r_series = model.output_from_ratio(ratio, 2.44e9)
    assert c_out == pytest.approx(0.36e-12)
    assert r_series == pytest.approx(0.75)


def test_wake_time_from_zero():
    # a node charging to 0.5 V with 100 ns, 1 dB costing 5 mV: 100 ns * ln(100)
    assert model.wake_time(100e-9, 0.5, 0.005) == pytest.approx(460.517e-9, rel=1e-5)
    with pytest.raises(MeasurementError):
        model.wake_time(100e-9, 0.005, 0.5)


def test_elmore_delay_of_one_pole():
    tau = 80e-9
    frequency = 10e3
    transfer = -2.0 / (1 + 2j * math.pi * frequency * tau)
    assert model.elmore_delay(frequency, transfer) == pytest.approx(tau, rel=1e-4)


def test_garbled_block_run_fails(tmp_path):
    raw = tmp_path / "hg_drive.raw"
    raw.write_bytes(b"Title: model bench\nDate: now\nPlotname: AC Analysis\nFlags: complex\n"
                    b"No. Variables: 2\nNo. Points: 13\nVariables:\n\t0\tfrequency\tfrequency\n"
                    b"\t1\tv(emf1)\tvoltage\nBinary:\n\x00\x01\x02")
    with pytest.raises((RawFileError, MeasurementError)):
        modelbench.fit_range(tmp_path, "hg")


def test_missing_block_run_fails(tmp_path):
    with pytest.raises((RawFileError, MeasurementError)):
        modelbench.fit_range(tmp_path, "lg")


def test_probed_copy_keeps_the_body(project_root):
    text = modelbench.probed_subcircuit(project_root)
    original = (project_root / "spice" / "dapwing_lna.spice").read_text()
    for line in original.splitlines():
        if line.startswith(("x", "X")):
            assert line in text
    assert ".subckt dapwing_lna_probed RFIN RFOUT EN HG IREF VDD GND G1 D1 D2 D3" in text


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch, project_root):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.chdir(project_root)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    assert modelbench.main([str(tmp_path / "run")]) == 1
