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


def test_block_factor_of_a_series_resistor():
    # 11.3 ohm at 290 K in series with 50 ohm, gain 3 to the output: F = 1 + 11.3/50 = 1.226
    gain = 3.0 * np.exp(0.7j)
    density = 4.0 * model.BOLTZMANN * model.T0 * 11.3 * abs(gain) ** 2
    assert model.block_factor(density, 50.0, gain) == pytest.approx(1.226)
    assert model.block_factor(density, 25.0, gain) == pytest.approx(1.452)


@pytest.mark.parametrize("density, gain", [(-1e-18, 3.0), (math.nan, 3.0), (1e-18, 0.0)])
def test_block_factor_refuses_garbled_noise(density, gain):
    with pytest.raises(MeasurementError):
        model.block_factor(density, 50.0, gain)


def test_bonds_join_their_own_blocks():
    contributions = {
        "r.xdut.rb_g1": 1.0,
        "r.xdut.xlg.r1": 2.0,
        "r.xdut.rb_d2": 4.0,
        "m.xdut.xcore.xstage3.xm4.msky130_fd_pr__nfet_01v8": 8.0,
        "r.xdut.rb_vss": 16.0,
        "rvdd_wire": 32.0,
        "r.xdut.rb_s1": 64.0,
    }
    assert modelbench.block_noise(contributions) == {0: 3.0, 1: 96.0, 2: 4.0, 3: 24.0}


@pytest.mark.parametrize("device", ["r.xdut.rb_spare", "r.xdut.xcore.xspare.xr1.r1"])
def test_noise_from_an_unplaced_block_fails(device):
    with pytest.raises(MeasurementError):
        modelbench.block_noise({"r.xdut.rb_g1": 1.0, device: 1.0})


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


def test_slew_then_settle_worked_by_hand():
    # 0.6 V at 10 mV/ns with 20 ns: the slew hands over 0.2 V from final after 40 ns, and
    # 2 mV is reached 20 ns * ln(100) later, 132.1 ns in all
    node = model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9)
    assert node.knee == pytest.approx(0.2)
    assert node.slew_time == pytest.approx(40e-9)
    assert node.time_to(2e-3) == pytest.approx(40e-9 + 20e-9 * math.log(100.0), rel=1e-9)
    assert float(node.error(node.time_to(2e-3))) == pytest.approx(2e-3, rel=1e-6)

    # twice the capacitance halves the slew rate: the knee falls to 0.1 V, reached after
    # 100 ns, and the wake is 100 ns + 20 ns * ln(50)
    doubled = model.HeldNode(final=0.6, current=10e-6, capacitance=2e-12, tau=20e-9)
    assert doubled.time_to(2e-3) == pytest.approx(100e-9 + 20e-9 * math.log(50.0), rel=1e-9)


def test_slow_node_settles_from_zero():
    # a knee above final leaves no slew, only tau ln(V / dV)
    node = model.HeldNode(final=0.5, current=50e-6, capacitance=1e-12, tau=100e-9)
    assert node.slew_time == 0.0
    assert node.time_to(5e-3) == pytest.approx(100e-9 * math.log(100.0), rel=1e-9)


def test_wake_of_one_node_against_its_cost():
    # 1 dB for every 10 mV below final: the wake is the time to 10 mV
    node = model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9)
    cost = model.gain_cost([0.0, 0.6], [0.0, 60.0])
    assert model.wake_time([model.ChargedNode.slew_then_settle(node)], [cost]) == pytest.approx(node.time_to(0.01), rel=2e-3)
    assert model.one_db_offset([0.0, 0.6], [0.0, 60.0]) == pytest.approx(0.01)


def test_costs_of_two_nodes_add():
    # two equal nodes, each costing 1 dB per 10 mV, must each come within 5 mV
    node = model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9)
    cost = model.gain_cost([0.0, 0.6], [0.0, 60.0])
    assert model.wake_time([model.ChargedNode.slew_then_settle(node)] * 2, [cost, cost]) == pytest.approx(node.time_to(0.005),
                                                                        rel=2e-3)


def test_slower_node_sets_the_wake_in_either_order():
    fast = model.HeldNode(final=0.6, current=50e-6, capacitance=1e-12, tau=10e-9)
    slow = model.HeldNode(final=0.6, current=5e-6, capacitance=1e-12, tau=60e-9)
    sharp = model.gain_cost([0.0, 0.6], [0.0, 60.0])
    free = model.gain_cost([0.0, 0.6], [0.0, 1e-6])
    expected = slow.time_to(0.01)
    fast, slow = (model.ChargedNode.slew_then_settle(node) for node in (fast, slow))
    assert model.wake_time([fast, slow], [free, sharp]) == pytest.approx(expected, rel=1e-3)
    assert model.wake_time([slow, fast], [sharp, free]) == pytest.approx(expected, rel=1e-3)


def test_node_costing_under_1_db_needs_no_wait():
    node = model.HeldNode(final=1.5, current=40e-6, capacitance=30e-12, tau=100e-9)
    charged = model.ChargedNode.slew_then_settle(node)
    assert model.wake_time([charged], [model.gain_cost([0.0, 1.5], [0.0, 0.4])]) == 0.0
    assert model.one_db_offset([0.0, 1.5], [0.0, 0.4]) == math.inf


def test_trajectory_of_a_lone_node_is_slew_then_settle():
    node = model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9)
    charged = model.ChargedNode.slew_then_settle(node)
    assert charged.tau == pytest.approx(20e-9)
    times, voltages, gates = model.trajectories([charged], [0.0], step=0.05e-9, stop=400e-9)
    assert np.max(np.abs(0.6 - voltages[:, 0] - node.error(times))) < 2e-3
    assert np.array_equal(voltages, gates)


def test_gate_lags_its_node():
    # a node at final from the start: the gate behind it closes in with its own lag
    node = model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9)
    charged = model.ChargedNode.slew_then_settle(node, lag=50e-9)
    cost = model.gain_cost([0.0, 0.6], [0.0, 60.0])
    wake = model.wake_time([charged], [cost], start=[0.6])
    assert wake == 0.0
    times, voltages, gates = model.trajectories([charged], [0.6], step=0.05e-9, stop=10e-9)
    assert gates[-1, 0] == pytest.approx(0.6)


def test_coupled_node_waits_for_the_one_that_holds_it_up():
    # B sits 0.3 V above final until A passes 0.5 V at 100 ns, then settles with 20 ns
    # to within 3 mV: 100 ns + 20 ns * ln(100)
    slow = model.ChargedNode.slew_then_settle(
        model.HeldNode(final=1.0, current=5e-6, capacitance=1e-12, tau=1e-9))
    held = model.ChargedNode.slew_then_settle(
        model.HeldNode(final=0.6, current=1e-3, capacitance=1e-12, tau=20e-9))
    shift = lambda value: np.interp(value, [0.0, 0.5, 0.5001, 1.0], [0.3, 0.3, 0.0, 0.0])
    free = model.gain_cost([-1.0, 0.0, 1.0], [0.0, 0.0, 0.0])
    sharp = model.gain_cost([-0.6, 0.0, 0.6], [200.0, 0.0, 200.0])
    wake = model.wake_time([slow, held], [free, sharp], couplings=[(1, 0, shift)])
    assert wake == pytest.approx(100e-9 + 20e-9 * math.log(100.0), abs=1.5e-9)

    # without the coupling B settles from 0 V with its own 20 ns: 20 ns * ln(200)
    alone = model.wake_time([slow, held], [free, sharp])
    assert alone == pytest.approx(20e-9 * math.log(200.0), abs=1.5e-9)


def test_node_starting_above_final_settles_down():
    node = model.ChargedNode.slew_then_settle(
        model.HeldNode(final=0.6, current=10e-6, capacitance=1e-12, tau=20e-9))
    cost = model.gain_cost([-0.6, 0.0, 0.6], [60.0, 0.0, 60.0])
    wake = model.wake_time([node], [cost], start=[0.9])
    assert wake == pytest.approx(20e-9 * math.log(30.0), abs=0.5e-9)


def test_garbled_held_node_fails():
    for values in ((0.6, -10e-6, 1e-12, 20e-9), (0.6, 10e-6, 0.0, 20e-9),
                   (math.nan, 10e-6, 1e-12, 20e-9), (0.6, 10e-6, 1e-12, -20e-9)):
        with pytest.raises(MeasurementError):
            model.HeldNode(*values)
    with pytest.raises(MeasurementError):
        model.gain_cost([0.0, 0.2, 0.1], [0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        model.gain_cost([0.0, 0.2], [0.0])
    with pytest.raises(MeasurementError):
        model.gain_cost([0.0, 0.2], [0.0, math.nan])
    with pytest.raises(MeasurementError):
        model.wake_time([], [])
    with pytest.raises(MeasurementError):
        model.ChargedNode(0.6, 1e-12, [0.0, 0.6, 0.3], [1e-5, 0.0, 5e-6])
    with pytest.raises(MeasurementError):
        model.ChargedNode(0.6, 1e-12, [0.0, 0.6], [1e-5, math.nan])
    with pytest.raises(MeasurementError):
        model.ChargedNode(0.6, -1e-12, [0.0, 0.6], [1e-5, 0.0])


def test_node_capacitance_from_its_admittance():
    # 7 pF beside 0.5 mS at 10 kHz
    admittance = 0.5e-3 + 2j * math.pi * 10e3 * 7e-12
    capacitance, conductance = model.node_capacitance(10e3, admittance)
    assert capacitance == pytest.approx(7e-12)
    assert conductance == pytest.approx(0.5e-3)
    with pytest.raises(MeasurementError):
        model.node_capacitance(10e3, 0.5e-3 - 2j * math.pi * 10e3 * 7e-12)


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
    for name in ("dapwing_lna.spice", "lna_core.spice"):
        original = (project_root / "spice" / name).read_text()
        for line in original.splitlines():
            if line.startswith(("x", "X")) and not line.startswith("xcore "):
                assert line in text
    assert (".subckt dapwing_lna_probed RFIN RFOUT EN HG IREF VDD GND LIN G1 D1 D2 D3 "
            "VB1 VB2 VB3 VCASH") in text
    assert ".subckt lna_core_probed G1 S1 D1 VDD1 D2 VDD2 D3 VDD3 RFOUT EN HG IREF VDD VSS VSSI "\
        "LIN VB1 VB2 VB3 VCASH" in text
    assert "\nxcore G1 S1 D1 VDD1 D2 VDD2 D3 VDD3 RFOUT_PAD EN HG IREF VDD_PAD VSS VSSI LIN VB1 "\
        "VB2 VB3 VCASH lna_core_probed\n" in text


def test_each_range_sets_hg_and_lin():
    lines = modelbench.chain_control(1.8)
    assert lines[:4] == ["alter vhg dc = 1.8", "alter vlin dc = 0.0", "ac lin 1 2.44e+09 2.44e+09",
                         "write chain_hg.raw v(port1) v(port2)"]
    assert lines[4:6] == ["alter vhg dc = 0.0", "alter vlin dc = 0.0"]
    assert lines[8:10] == ["alter vhg dc = 1.8", "alter vlin dc = 1.8"]
    assert lines[11] == "write chain_lin.raw v(port1) v(port2)"
    blocks = modelbench.block_control(1.8)
    assert blocks[blocks.index("write lin_drive.raw v(emf1) v(rfin) v(g1) v(d1) v(d2) v(d3) "
                               "v(rfout)") - 3] == "alter vlin dc = 1.8"
    assert not any(line.startswith("write lin_op") or line.startswith("write lin_bias")
                   for line in blocks)
    noise = blocks.index("noise v(rfout) vport1 lin 1 2.44e+09 2.44e+09 1")
    assert blocks[noise - 2:noise] == ["alter vhg dc = 1.8", "alter vlin dc = 0.0"]
    runs = modelbench.compression_control([("t", "lin", 2, "drive_d1", 0.1),
                                           ("u", "lg", 1, "drive_port", 0.1)])
    assert runs[:2] == ["alterparam hg_level = 1", "alterparam lin_level = 1"]
    second = runs.index("write t.raw v(d1) i(vsense2)") + 1
    assert runs[second:second + 2] == ["alterparam hg_level = 0", "alterparam lin_level = 0"]


def test_garbled_wake_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "hg_op.raw").write_bytes(b"Title: model bench\nDate: now\n"
                                         b"Plotname: Operating Point\nFlags: real\n"
                                         b"No. Variables: 4\nNo. Points: 1\nVariables:\n")
    with pytest.raises((RawFileError, MeasurementError)):
        modelbench.held_finals(tmp_path)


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
