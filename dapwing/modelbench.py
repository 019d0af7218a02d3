"""Model bench: block runs at one corner, the fit, the cascade and the whole chain."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model, noise, spicelog
from .errors import MeasurementError
from .rawfile import RawFileError, find_plot

CENTRE = 2.44e9
BAND = (2.38e9, 2.50e9, 13)
# each range with its HG and LIN levels, and the ranges whose wake-up the bench models
MODES = {"hg": (1, 0), "lg": (0, 0), "lin": (1, 1)}
WAKE_MODES = ("hg", "lg")
STAGE_NODES = {1: ("g1", "d1"), 2: ("d1", "d2"), 3: ("d2", "d3")}
SHORTS = {"g1": 0, "d1": 1, "d2": 2, "d3": 3}
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# Friis blocks, by dapwing.noise block name at depth 2 and each bond wire by its pad. The
# straps are inductors and add no noise of their own.
NOISE_GROUPS = {
    0: ("xlg", "bond_g1"),
    1: ("xcore_xstage1", "xls", "xl1", "xcore_xlin", "xcore_xbias", "xcore_xpdn", "bond_s1",
        "bond_vssi", "bond_d1", "bond_vdd1", "other"),
    2: ("xcore_xstage2", "xcore_xgain", "xl2", "bond_d2", "bond_vdd2"),
    3: ("xcore_xstage3", "xl3", "bond_d3", "bond_vdd3", "bond_rfout", "bond_vss", "bond_vdd"),
}

# nodes the wake-up waits on: each stage's gate behind its bias resistor, and the cascode
BIAS_NODES = (
    "xdut.xcore.xstage1.gate",
    "xdut.xcore.xstage2.gate",
    "xdut.xcore.xstage3.gate",
    "xdut.xcore.vcas",
    "held_vb1",
    "held_vb2",
    "held_vb3",
    "held_vcash",
)
BIAS_FREQUENCY = 10e3
# well above 1 / (2 pi Rb C) of every gate, so that the gates drop out of a held node's admittance
GATE_FREQUENCY = 100e6

# held nodes, each with the node whose settling it waits on, and the distances below its
# operating point at which the gain is read (V)
HELD_NODES = {
    "vb1": "xdut.xcore.xstage1.gate",
    "vb2": "xdut.xcore.xstage2.gate",
    "vb3": "xdut.xcore.xstage3.gate",
    "vcash": "xdut.xcore.vcas",
}
BELOW = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
ABOVE = (0.01, 0.03, 0.1, 0.3, 0.6)

# compression: first guess of each stage's test amplitude at its input (V peak), then
# a small one for the linear gain, and the window of whole periods at the end of the run
LARGE_GUESS = {1: 0.05, 2: 0.05, 3: 0.08}
SMALL = 2e-3
COMPRESSION_RANGE = (0.004, 0.25)
TRIES = 3
TRAN_STOP = 20e-9
TRAN_STEP = 5e-12
WINDOW_PERIODS = 24


def _subcircuit(path, name):
    text = path.read_text()
    match = re.search(
        rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I
    )
    if not match:
        raise MeasurementError(f"{path}: no {name} subcircuit")
    return match.group(1).split(), match.group(2).rstrip()


def probed_subcircuit(root):
    """dapwing_lna with G1, the drains and the held nodes brought out, otherwise line for line
    the same, on a copy of lna_core with the held nodes as ports."""
    core_ports, core_body = _subcircuit(root / "spice" / "lna_core.spice", "lna_core")
    ports, body = _subcircuit(root / "spice" / "dapwing_lna.spice", "dapwing_lna")
    held = [node.upper() for node in HELD_NODES]
    body, count = re.subn(r"^(xcore\s.*\S)\s+lna_core\s*$",
                          rf"\1 {' '.join(held)} lna_core_probed", body, flags=re.M | re.I)
    if count != 1:
        raise MeasurementError("spice/dapwing_lna.spice: no single xcore instance of lna_core")
    return "\n".join([
        "* written by the model bench from spice/lna_core.spice and spice/dapwing_lna.spice",
        f".subckt lna_core_probed {' '.join(core_ports + held)}",
        core_body,
        ".ends lna_core_probed",
        f".subckt dapwing_lna_probed {' '.join(ports)} G1 D1 D2 D3 {' '.join(held)}",
        body,
        ".ends dapwing_lna_probed",
    ]) + "\n"


def deck(root, circuit, control):
    """A deck on signoff's header and netlist, the bench circuit, and its control lines."""
    lines = [
        f"* Dapwing model bench: {circuit}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include probed.spice",
        f".include {root}/benches/model_{circuit}.spice",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(mode, vdd):
    """alter lines that set HG and LIN for one range."""
    hg, lin = MODES[mode]
    return [f"alter vhg dc = {hg * vdd!r}", f"alter vlin dc = {lin * vdd!r}"]


def chain_control(vdd):
    lines = []
    for mode in MODES:
        lines += levels(mode, vdd) + [f"ac lin 1 {CENTRE:g} {CENTRE:g}",
                                      f"write chain_{mode}.raw v(port1) v(port2)"]
    return lines


def block_control(vdd):
    start, stop, points = BAND
    sweep = f"ac lin {points} {start:.6g} {stop:.6g}"
    lines = []
    for mode in MODES:
        lines += levels(mode, vdd)

        # port drive, then each drain shorted
        lines += ["alter @vport1[acmag] = 1", sweep,
                  f"write {mode}_drive.raw v(emf1) v(rfin) v(g1) v(d1) v(d2) v(d3) v(rfout)"]
        for stage, (node_in, _) in STAGE_NODES.items():
            lines += [f"alter cshort{stage} = 1e-6", sweep,
                      f"write {mode}_short{stage}.raw v({node_in}) i(vsense{stage})",
                      f"alter cshort{stage} = 1e-21"]

        # drain impedance with the stage's input held
        lines.append("alter @vport1[acmag] = 0")
        for stage, (node_in, _) in STAGE_NODES.items():
            held = SHORTS[node_in]
            lines += [f"alter @iinject{stage}[acmag] = 1", f"alter cshort{held} = 1e-6", sweep,
                      f"write {mode}_inject{stage}.raw v(d{stage}) v(rfout)",
                      f"alter cshort{held} = 1e-21", f"alter @iinject{stage}[acmag] = 0"]

        # bias nodes from the reference, then each held node's own admittance
        if mode not in WAKE_MODES:
            lines.append("alter @vport1[acmag] = 1")
            continue
        low = f"ac lin 1 {BIAS_FREQUENCY:g} {BIAS_FREQUENCY:g}"
        lines += ["alter @iinject_ref[acmag] = 1", low,
                  f"write {mode}_bias.raw " + " ".join(f"v({node})" for node in BIAS_NODES),
                  "alter @iinject_ref[acmag] = 0"]
        for node in HELD_NODES:
            lines += [f"alter @iheld_{node}[acmag] = 1", low,
                      f"write {mode}_held_{node}.raw v(held_{node})",
                      f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
                      f"write {mode}_held_{node}_fast.raw v(held_{node})",
                      f"alter @iheld_{node}[acmag] = 0"]
        lines += ["op", f"write {mode}_op.raw " + " ".join(f"v(held_{node})" for node in HELD_NODES),
                  "alter @vport1[acmag] = 1"]

    # high gain only: the noise
    lines += levels("hg", vdd) + [
              f"noise v(rfout) vport1 lin 1 {CENTRE:g} {CENTRE:g} 1",
              "write hg_noise.raw all"]
    return lines


def held_offsets(final, vdd):
    """Distances below final at which the node is held, from above it (negative) to 0 V."""
    above = [-offset for offset in reversed(ABOVE) if final + offset < vdd]
    return above + [0.0] + [offset for offset in BELOW if offset < final] + [final]


def wake_control(vdd, finals):
    """Each held node held at offsets about its operating point and at 0 V, for the current
    its circuit pushes into it, the other held nodes' voltages and the gain, in both ranges."""
    lines = ["alter @vport1[acmag] = 1"]
    probes = " ".join(f"v(held_{node})" for node in HELD_NODES)
    for mode in WAKE_MODES:
        lines += levels(mode, vdd)
        for node in HELD_NODES:
            final = finals[mode][node]
            lines.append(f"alter rforce_{node} = 1")
            for index, offset in enumerate(held_offsets(final, vdd)):
                lines += [f"alter vforce_{node} dc = {final - offset!r}", "op",
                          f"write {mode}_level_{node}_{index}.raw {probes} i(vforce_{node})",
                          f"ac lin 1 {CENTRE:g} {CENTRE:g}",
                          f"write {mode}_offset_{node}_{index}.raw v(emf1) v(rfout)"]
            lines += [f"alter rforce_{node} = 1e12", f"alter vforce_{node} dc = 0"]
    return lines


def compression_control(runs):
    """One transient per (name, mode, stage, source, amplitude), each after a reset.

    The stage's drain is shorted, so the run gives its transconductance alone and the
    stages after it see no signal.
    """
    lines = []
    for name, mode, stage, source, amplitude in runs:
        node_in = STAGE_NODES[stage][0]
        hg, lin = MODES[mode]
        lines += [f"alterparam hg_level = {hg}", f"alterparam lin_level = {lin}"]
        lines += [f"alterparam {other} = 0" for other in ("drive_port", "drive_d1", "drive_d2")]
        lines += [f"alterparam c_short{index} = {1e-6 if index == stage else 1e-21}"
                  for index in STAGE_NODES]
        lines += [
            f"alterparam {source} = {amplitude!r}",
            "reset",
            f"tran {TRAN_STEP / 5:.4g} {TRAN_STOP:.4g} 0 {TRAN_STEP:.4g}",
            f"write {name}.raw v({node_in}) i(vsense{stage})",
        ]
    return lines


# running ngspice


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    reported = spicelog.failure(content)
    if reported:
        raise MeasurementError(f"{deck}: ngspice reported '{reported}'")


def _ac(path, names):
    plot = find_plot(path, ("frequency", *names))
    if not plot.complex:
        raise RawFileError(f"{path}: plot '{plot.name}' is not an AC plot")
    frequency = plot.real("frequency")
    return frequency, [plot.vector(name) for name in names]


def _centre(frequency):
    index = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[index] - CENTRE) > 1.0:
        raise MeasurementError(f"sweep has no point at {CENTRE:.6g} Hz")
    return index


# fitting one range


@dataclass
class RangeFit:
    frequency: np.ndarray
    z_lg: complex
    z_in: complex
    input_gain: complex
    transconductances: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)
    c_out: float = 0.0
    r_out_series: float = 0.0
    node_gains: dict = field(default_factory=dict)
    drive_impedance: dict = field(default_factory=dict)

    def stage_gain(self, stage, frequency=CENTRE):
        g_m, tau = self.transconductances[stage]
        return model.transconductance(frequency, g_m, CENTRE, tau) * self.tanks[stage](frequency)

    def s21(self, frequency=CENTRE):
        gains = [self.stage_gain(stage, frequency) for stage in STAGE_NODES]
        output = model.output_section(frequency, self.c_out, self.r_out_series)
        return model.s21(self.input_gain, gains, output)


def fit_range(folder, mode):
    frequency, (emf, rfin, g1, d1, d2, d3, rfout) = _ac(
        folder / f"{mode}_drive.raw",
        ("v(emf1)", "v(rfin)", "v(g1)", "v(d1)", "v(d2)", "v(d3)", "v(rfout)"),
    )
    centre = _centre(frequency)
    current = (emf - rfin) / model.R_SOURCE
    z_lg = (rfin - g1) / current
    z_in = g1 / current
    fit = RangeFit(frequency, complex(z_lg[centre]), complex(z_in[centre]),
                   complex(model.input_gain(z_lg[centre], z_in[centre])))
    nodes = {"emf1": emf, "g1": g1, "d1": d1, "d2": d2, "d3": d3, "rfout": rfout}
    fit.node_gains = {name: complex(values[centre] / emf[centre]) for name, values in nodes.items()}

    for stage, (node_in, _) in STAGE_NODES.items():
        frequency_s, (v_in, i_short) = _ac(folder / f"{mode}_short{stage}.raw",
                                           (f"v({node_in})", f"i(vsense{stage})"))
        if not np.array_equal(frequency_s, frequency):
            raise MeasurementError(f"{mode}_short{stage}.raw: sweep differs from the drive run")
        fit.transconductances[stage] = model.fit_transconductance(frequency, i_short / v_in,
                                                                  CENTRE)

        frequency_i, (v_node, v_out) = _ac(folder / f"{mode}_inject{stage}.raw",
                                           (f"v(d{stage})", "v(rfout)"))
        if not np.array_equal(frequency_i, frequency):
            raise MeasurementError(f"{mode}_inject{stage}.raw: sweep differs from the drive run")
        fit.tanks[stage] = model.fit_tank(frequency, v_node)
        fit.drive_impedance[stage] = complex(v_node[centre])
        if stage == 3:
            fit.c_out, fit.r_out_series = model.output_from_ratio(
                v_out[centre] / v_node[centre], CENTRE)
    return fit


def chain_s21(folder, mode):
    frequency, (port1, port2) = _ac(folder / f"chain_{mode}.raw", ("v(port1)", "v(port2)"))
    return complex(2.0 * port2[_centre(frequency)])


def _db(value):
    return 20.0 * math.log10(abs(value))


# noise


def noise_block(device):
    """Friis block name of a device from the noise run: its block at depth 2, or its pad for
    a bond wire of dapwing_lna."""
    parts = noise.instance_path(device).split(".")
    if len(parts) == 2 and parts[0] == "xdut" and parts[1].startswith("rb_"):
        return "bond_" + parts[1][3:]
    return noise.block_name(device, "xdut", 2)


def block_noise(contributions):
    """Output noise density of each Friis block from each device's density."""
    place = {name: block for block, names in NOISE_GROUPS.items() for name in names}
    densities = dict.fromkeys(NOISE_GROUPS, 0.0)
    unknown = set()
    for device, density in contributions.items():
        name = noise_block(device)
        if name not in place:
            unknown.add(name)
            continue
        densities[place[name]] += float(density)
    if unknown:
        raise MeasurementError(f"noise from blocks the model does not place: {sorted(unknown)}")
    return densities


def noise_factor(folder, mode, fit):
    """Friis over the input network and the three stages, from one .noise run."""
    path = folder / f"{mode}_noise.raw"
    plot = find_plot(path, ("frequency", "inoise_spectrum", "onoise_spectrum"))
    index = _centre(plot.real("frequency"))
    transistor = noise.noise_figure(path, rs=model.R_SOURCE, frequency=CENTRE, depth=2)
    densities = block_noise({device: values[index] for device, values
                             in noise.device_contributions(plot).items()})

    output = model.output_section(CENTRE, fit.c_out, fit.r_out_series)
    after = {3: fit.stage_gain(3) * output}
    after[2] = fit.stage_gain(2) * after[3]
    after[1] = fit.input_gain * fit.stage_gain(1) * after[2]
    after[0] = after[1]

    r_node = {0: model.R_SOURCE, 1: model.R_SOURCE + fit.z_lg.real,
              2: fit.tanks[1](CENTRE).real, 3: fit.tanks[2](CENTRE).real}
    factors = [model.block_factor(densities[block], r_node[block], after[block])
               for block in NOISE_GROUPS]
    gains = [
        model.R_SOURCE / r_node[1],
        model.available_gain(fit.input_gain * fit.stage_gain(1), r_node[1], r_node[2]),
        model.available_gain(fit.stage_gain(2), r_node[2], r_node[3]),
    ]
    return model.friis(factors, gains), factors, gains, transistor.factor


# wake-up


def bias_delays(folder, mode):
    path = folder / f"{mode}_bias.raw"
    names = tuple(f"v({node})" for node in BIAS_NODES)
    frequency, values = _ac(path, names)
    return {node: model.elmore_delay(float(frequency[0]), complex(value[0]))
            for node, value in zip(BIAS_NODES, values)}


def held_finals(folder):
    finals = {}
    for mode in WAKE_MODES:
        names = tuple(f"v(held_{node})" for node in HELD_NODES)
        plot = find_plot(folder / f"{mode}_op.raw", names)
        finals[mode] = {node: float(plot.real(f"v(held_{node})")[0]) for node in HELD_NODES}
        for node, value in finals[mode].items():
            if not 0.0 < value < float(os.environ["SIGNOFF_VDD"]):
                raise MeasurementError(f"{mode}: held node {node} sits at {value:.4g} V")
    return finals


def _op_value(path, name):
    plot = find_plot(path, (name,))
    if plot.complex:
        raise RawFileError(f"{path}: plot '{plot.name}' is not an operating point")
    return float(plot.real(name)[0])


def held_nodes(folder, mode, finals, delays, vdd):
    """Each held node's fit (final, charging current, capacitance and settling constant), the
    gain its distance from final costs, and the shift it gives the other held nodes."""
    nodes, costs, couplings, figures = [], [], [], {}
    names = list(HELD_NODES)
    for number, (node, settles) in enumerate(HELD_NODES.items()):
        final = finals[mode][node]
        frequency, (voltage,) = _ac(folder / f"{mode}_held_{node}.raw", (f"v(held_{node})",))
        capacitance, conductance = model.node_capacitance(float(frequency[0]),
                                                          1.0 / complex(voltage[0]))
        frequency, (voltage,) = _ac(folder / f"{mode}_held_{node}_fast.raw",
                                    (f"v(held_{node})",))
        own, _ = model.node_capacitance(float(frequency[0]), 1.0 / complex(voltage[0]))
        own = min(own, capacitance)
        lag = max(delays[settles] - delays[f"held_{node}"], 0.0)
        offsets = held_offsets(final, vdd)
        gains, levels, currents = [], [], []
        for index in range(len(offsets)):
            _, (emf, rfout) = _ac(folder / f"{mode}_offset_{node}_{index}.raw",
                                  ("v(emf1)", "v(rfout)"))
            gains.append(_db(rfout[0] / emf[0]))
            level = folder / f"{mode}_level_{node}_{index}.raw"
            levels.append([_op_value(level, f"v(held_{other})") for other in names])
            currents.append(_op_value(level, f"i(vforce_{node})"))
        reference = offsets.index(0.0)
        losses = np.asarray(gains[reference]) - np.asarray(gains)
        held_at = final - np.asarray(offsets)
        order = np.argsort(held_at)
        held = model.ChargedNode(final, own, held_at[order], np.asarray(currents)[order],
                                 lag, capacitance - own)
        nodes.append(held)
        costs.append(model.gain_cost(offsets, losses))

        # how holding this node moves the others, as a function of its voltage
        levels = np.asarray(levels)
        for other in range(len(names)):
            if other != number:
                shift = levels[order, other] - finals[mode][names[other]]
                couplings.append((other, number,
                                  lambda value, x=held_at[order], y=shift: np.interp(value, x, y)))

        one_db = model.one_db_offset(offsets, losses)
        prefix = f"{mode}_{node}"
        figures[f"held_{prefix}_v"] = final
        figures[f"held_{prefix}_charge_ua"] = float(held.current(0.0)) * 1e6
        figures[f"held_{prefix}_c_pf"] = capacitance * 1e12
        figures[f"held_{prefix}_c_gate_pf"] = (capacitance - own) * 1e12
        figures[f"held_{prefix}_g_us"] = conductance * 1e6
        figures[f"held_{prefix}_tau_ns"] = held.tau * 1e9
        figures[f"held_{prefix}_lag_ns"] = lag * 1e9
        figures[f"held_{prefix}_loss_at_0v_db"] = float(abs(losses[-1]))
        figures[f"held_{prefix}_one_db_mv"] = one_db * 1e3 if math.isfinite(one_db) else final * 1e3
    return nodes, costs, couplings, figures


# compression


def fundamental(time, values, frequency=CENTRE, periods=WINDOW_PERIODS):
    """Complex amplitude at one frequency over the last whole periods, by trapezoids."""
    length = periods / frequency
    start = time[-1] - length
    if start < time[0] or time[-1] < TRAN_STOP * (1 - 1e-6):
        raise MeasurementError("transient is shorter than its Fourier window")
    keep = time >= start
    t, v = time[keep], values[keep]
    t = np.concatenate([[start], t])
    v = np.concatenate([[np.interp(start, time, values)], v])
    kernel = v * np.exp(-2j * math.pi * frequency * t)
    return 2.0 / length * np.trapezoid(kernel, t)


def _stage_phasors(path, stage):
    node_in = STAGE_NODES[stage][0]
    plot = find_plot(path, ("time", f"v({node_in})", f"i(vsense{stage})"))
    time = plot.real("time")
    return (fundamental(time, plot.real(f"v({node_in})")),
            fundamental(time, plot.real(f"i(vsense{stage})")))


def _source_amplitude(fit, stage, amplitude):
    if stage == 1:
        return "drive_port", amplitude / abs(fit.node_gains["g1"])
    return f"drive_d{stage - 1}", amplitude / abs(fit.drive_impedance[stage - 1])


def compression(folder, fits, root):
    """A_IIP3 of each stage in each range: two amplitudes, widened until compression shows.

    The small amplitude runs once, in the first deck. Each later deck holds only the large
    amplitudes that showed too little or too much compression.
    """
    large = {(mode, stage): LARGE_GUESS[stage] for mode in MODES for stage in STAGE_NODES}
    small = {}
    result = {}
    for attempt in range(1, TRIES + 1):
        pending = [key for key in large if key not in result]
        if not pending:
            break
        runs = []
        for mode, stage in pending:
            sizes = [("large", large[(mode, stage)])]
            if attempt == 1:
                sizes.insert(0, ("small", SMALL))
            for size, amplitude in sizes:
                source, value = _source_amplitude(fits[mode], stage, amplitude)
                runs.append((f"tran{attempt}_{mode}_s{stage}_{size}", mode, stage, source, value))
        run_deck(folder, f"compression{attempt}",
                 deck(root, "blocks", compression_control(runs)))

        for mode, stage in pending:
            if attempt == 1:
                small[(mode, stage)] = _stage_phasors(
                    folder / f"tran1_{mode}_s{stage}_small.raw", stage)
            small_in, small_out = small[(mode, stage)]
            large_in, large_out = _stage_phasors(
                folder / f"tran{attempt}_{mode}_s{stage}_large.raw", stage)
            ratio = abs(large_out / large_in) / abs(small_out / small_in)
            if abs(ratio - 1.0) < COMPRESSION_RANGE[0]:
                large[(mode, stage)] *= 2.5
                continue
            if abs(ratio - 1.0) > COMPRESSION_RANGE[1]:
                large[(mode, stage)] /= 2.0
                continue
            cubic = model.cubic_ratio(small_out / small_in, large_out / large_in,
                                      abs(small_in), abs(large_in))
            result[(mode, stage)] = (model.intercept_amplitude(cubic), ratio, abs(large_in))
    missing = [key for key in large if key not in result]
    if missing:
        raise MeasurementError(
            f"compression outside {COMPRESSION_RANGE} after {TRIES} tries for {missing}")
    return result


# the bench


def run(folder, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "\n".join(SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{root}' )",)) + "\n")

    (folder / "probed.spice").write_text(probed_subcircuit(root))
    run_deck(folder, "chain", deck(root, "chain", chain_control(float(os.environ["SIGNOFF_VDD"]))))
    run_deck(folder, "blocks", deck(root, "blocks", block_control(float(os.environ["SIGNOFF_VDD"]))))
    fits = {mode: fit_range(folder, mode) for mode in MODES}
    intercepts = compression(folder, fits, root)

    figures = {}
    errors = []
    for mode, fit in fits.items():
        chain = chain_s21(folder, mode)
        modelled = fit.s21()
        figures[f"chain_s21_{mode}_db"] = _db(chain)
        figures[f"model_s21_{mode}_db"] = _db(modelled)
        errors.append(abs(_db(modelled) - _db(chain)))
    figures["s21_err_db"] = max(errors)

    for mode, fit in fits.items():
        incident = {name: 2.0 * gain for name, gain in fit.node_gains.items()}
        before = [incident["g1"], incident["d1"], incident["d2"]]
        amplitudes = [intercepts[(mode, stage)][0] for stage in STAGE_NODES]
        figures[f"iip3_{mode}_dbm"] = model.amplitude_to_dbm(
            model.cascade_intercept(before, amplitudes))
        for stage in STAGE_NODES:
            amplitude, ratio, level = intercepts[(mode, stage)]
            figures[f"iip3_{mode}_stage{stage}_dbm"] = model.amplitude_to_dbm(
                amplitude / abs(before[stage - 1]))
            figures[f"a_iip3_{mode}_stage{stage}_mv"] = amplitude * 1e3
            figures[f"compression_{mode}_stage{stage}_db"] = 20.0 * math.log10(ratio)
            figures[f"level_{mode}_stage{stage}_mv"] = level * 1e3

    factor, factors, gains, transistor = noise_factor(folder, "hg", fits["hg"])
    figures["model_nf_hg_db"] = 10.0 * math.log10(factor)
    figures["nf_hg_db"] = 10.0 * math.log10(transistor)
    figures["nf_err_db"] = abs(figures["model_nf_hg_db"] - figures["nf_hg_db"])
    for number, value in enumerate(factors):
        label = "lg" if number == 0 else f"stage{number}"
        figures[f"f_{label}_db"] = 10.0 * math.log10(value)

    finals = held_finals(folder)
    run_deck(folder, "wake", deck(root, "blocks", wake_control(float(os.environ["SIGNOFF_VDD"]),
                                                               finals)))
    for mode in WAKE_MODES:
        delays = bias_delays(folder, mode)
        nodes, costs, couplings, held = held_nodes(folder, mode, finals, delays,
                                                   float(os.environ["SIGNOFF_VDD"]))
        figures.update(held)
        figures[f"model_wake_{mode}_ns"] = model.wake_time(nodes, costs) * 1e9
        figures[f"model_wake_{mode}_coupled_ns"] = model.wake_time(nodes, costs,
                                                                   couplings=couplings) * 1e9
        for node, delay in delays.items():
            parts = node.split(".")
            label = parts[-2] if parts[-1] == "gate" else parts[-1].removeprefix("held_")
            figures[f"tau_{mode}_{label}_ns"] = delay * 1e9
    figures["model_wake_ns"] = max(figures["model_wake_hg_ns"], figures["model_wake_lg_ns"])

    fit = fits["hg"]
    for stage in STAGE_NODES:
        g_m, _ = fit.transconductances[stage]
        figures[f"gm{stage}_ms"] = abs(g_m) * 1e3
        figures[f"l{stage}_nh"] = fit.tanks[stage].inductance * 1e9
        figures[f"c{stage}_ff"] = fit.tanks[stage].capacitance * 1e15
        figures[f"rp{stage}_ohm"] = fit.tanks[stage].r_p
        figures[f"f0_{stage}_ghz"] = fit.tanks[stage].f_0 / 1e9
        figures[f"tank{stage}_fit_pct"] = fit.tanks[stage].residual * 100
    figures["c_out_ff"] = fit.c_out * 1e15
    figures["rp1_lin_ohm"] = fits["lin"].tanks[1].r_p
    figures["tank1_lin_fit_pct"] = fits["lin"].tanks[1].residual * 100
    figures["cut_lin_db"] = figures["model_s21_hg_db"] - figures["model_s21_lin_db"]
    figures["lg_loss_ohm"] = fit.z_lg.real
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dapwing.modelbench")
    parser.add_argument("folder", type=Path, help="run folder ($SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        figures = run(arguments.folder.resolve(), Path.cwd().resolve())
    except (MeasurementError, RawFileError, OSError, ValueError, KeyError) as error:
        print("dapwing model: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"dapwing model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
