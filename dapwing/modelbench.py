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
MODES = {"hg": 1, "lg": 0}
STAGE_NODES = {1: ("g1", "d1"), 2: ("d1", "d2"), 3: ("d2", "d3")}
SHORTS = {"g1": 0, "d1": 1, "d2": 2, "d3": 3}
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# noise groups, by dapwing.noise block name at depth 2
NOISE_GROUPS = {
    1: ("xcore_xstage1", "xls", "xl1", "xcore_xbias", "xcore_xpdn", "other"),
    2: ("xcore_xstage2", "xcore_xgain", "xl2"),
    3: ("xcore_xstage3", "xl3"),
}
LG_GROUP = "xlg"

# nodes the wake-up waits on: each stage's gate behind its bias resistor, and the cascode
BIAS_NODES = (
    "xdut.xcore.xstage1.gate",
    "xdut.xcore.xstage2.gate",
    "xdut.xcore.xstage3.gate",
    "xdut.xcore.vcas",
    "xdut.xcore.vcash",
)
BIAS_FREQUENCY = 10e3
REFERENCE_STEP = 2.5e-6

# compression: first guess of each stage's test amplitude at its input (V peak), then
# a small one for the linear gain, and the window of whole periods at the end of the run
LARGE_GUESS = {1: 0.05, 2: 0.05, 3: 0.08}
SMALL = 2e-3
COMPRESSION_RANGE = (0.004, 0.25)
TRIES = 3
TRAN_STOP = 20e-9
TRAN_STEP = 5e-12
WINDOW_PERIODS = 24


def probed_subcircuit(root):
    """dapwing_lna with G1 and the drains brought out, otherwise line for line the same."""
    text = (root / "spice" / "dapwing_lna.spice").read_text()
    match = re.search(
        r"^\.subckt\s+dapwing_lna\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I
    )
    if not match:
        raise MeasurementError("spice/dapwing_lna.spice: no dapwing_lna subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    return "\n".join([
        "* written by the model bench from spice/dapwing_lna.spice",
        f".subckt dapwing_lna_probed {' '.join(ports)} G1 D1 D2 D3",
        body.rstrip(),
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


def chain_control():
    return [
        f"ac lin 1 {CENTRE:g} {CENTRE:g}",
        "write chain_hg.raw v(port1) v(port2)",
        "alter vhg dc = 0",
        f"ac lin 1 {CENTRE:g} {CENTRE:g}",
        "write chain_lg.raw v(port1) v(port2)",
    ]


def block_control(vdd):
    start, stop, points = BAND
    sweep = f"ac lin {points} {start:.6g} {stop:.6g}"
    lines = []
    for mode, level in MODES.items():
        lines.append(f"alter vhg dc = {level * vdd!r}")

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

        # bias nodes from the reference
        lines += ["alter @iinject_ref[acmag] = 1",
                  f"ac lin 1 {BIAS_FREQUENCY:g} {BIAS_FREQUENCY:g}",
                  f"write {mode}_bias.raw " + " ".join(f"v({node})" for node in BIAS_NODES),
                  "alter @iinject_ref[acmag] = 0",
                  "alter @vport1[acmag] = 1"]

    # high gain only: the reference step and the noise
    lines.append(f"alter vhg dc = {vdd!r}")
    probes = " ".join(f"v({node})" for node in BIAS_NODES)
    for name, step in (("nominal", 0.0), ("lowered", -REFERENCE_STEP)):
        lines += [f"alter iinject_ref dc = {step!r}", "op", f"write hg_op_{name}.raw {probes}",
                  f"ac lin 1 {CENTRE:g} {CENTRE:g}", f"write hg_gain_{name}.raw v(emf1) v(rfout)"]
    lines += ["alter iinject_ref dc = 0",
              f"noise v(rfout) vport1 lin 1 {CENTRE:g} {CENTRE:g} 1",
              "write hg_noise.raw all"]
    return lines


def compression_control(runs):
    """One transient per (name, mode, stage, source, amplitude), each after a reset.

    The stage's drain is shorted, so the run gives its transconductance alone and the
    stages after it see no signal.
    """
    lines = []
    for name, mode, stage, source, amplitude in runs:
        node_in = STAGE_NODES[stage][0]
        lines.append(f"alterparam hg_level = {MODES[mode]}")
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


def noise_factor(folder, mode, fit, temperature):
    """Friis over Lg, the three stages, from the stage groups of one .noise run."""
    path = folder / f"{mode}_noise.raw"
    plot = find_plot(path, ("frequency", "inoise_spectrum", "onoise_spectrum"))
    index = _centre(plot.real("frequency"))
    transistor = noise.noise_figure(path, rs=model.R_SOURCE, frequency=CENTRE, depth=2)

    groups = {}
    for device, values in noise.device_contributions(plot).items():
        block = noise.block_name(device, "xdut", 2)
        groups[block] = groups.get(block, 0.0) + float(values[index])
    known = set(sum(NOISE_GROUPS.values(), ())) | {LG_GROUP}
    unknown = set(groups) - known
    if unknown:
        raise MeasurementError(f"{path}: noise from blocks the model does not place: {unknown}")

    output = model.output_section(CENTRE, fit.c_out, fit.r_out_series)
    after = {3: fit.stage_gain(3) * output}
    after[2] = fit.stage_gain(2) * after[3]
    after[1] = fit.input_gain * fit.stage_gain(1) * after[2]

    r_lg = fit.z_lg.real
    r_node = {1: model.R_SOURCE + r_lg, 2: fit.tanks[1](CENTRE).real,
              3: fit.tanks[2](CENTRE).real}
    four_kt = 4.0 * model.BOLTZMANN * model.T0
    factors = [model.lossy_line_factor(r_lg, temperature)]
    for stage in STAGE_NODES:
        density = sum(groups.get(name, 0.0) for name in NOISE_GROUPS[stage])
        factors.append(1.0 + density / (four_kt * r_node[stage] * abs(after[stage]) ** 2))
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


def one_db_voltage(folder, node):
    """Held-node voltage and the departure from it that costs 1 dB of gain.

    The reference is lowered a little and the gain change is charged to this node alone,
    although every bias node moves with the reference, so the voltage is on the small side.
    """
    values, gains = {}, {}
    for name in ("nominal", "lowered"):
        plot = find_plot(folder / f"hg_op_{name}.raw", (f"v({node})",))
        values[name] = float(plot.real(f"v({node})")[0])
        frequency, (emf, rfout) = _ac(folder / f"hg_gain_{name}.raw", ("v(emf1)", "v(rfout)"))
        gains[name] = _db(rfout[0] / emf[0])
    slope = (gains["nominal"] - gains["lowered"]) / (values["nominal"] - values["lowered"])
    if not math.isfinite(slope) or slope == 0.0:
        raise MeasurementError(f"gain does not follow v({node}) in the reference step")
    return values["nominal"], 1.0 / abs(slope)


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
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    (folder / "probed.spice").write_text(probed_subcircuit(root))
    run_deck(folder, "chain", deck(root, "chain", chain_control()))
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
            figures[f"a_iip3_{mode}_stage{stage}_mv"] = amplitude * 1e3
            figures[f"compression_{mode}_stage{stage}_db"] = 20.0 * math.log10(ratio)
            figures[f"level_{mode}_stage{stage}_mv"] = level * 1e3

    factor, factors, gains, transistor = noise_factor(folder, "hg", fits["hg"], temperature)
    figures["model_nf_hg_db"] = 10.0 * math.log10(factor)
    figures["nf_hg_db"] = 10.0 * math.log10(transistor)
    for number, value in enumerate(factors):
        label = "lg" if number == 0 else f"stage{number}"
        figures[f"f_{label}_db"] = 10.0 * math.log10(value)

    delays = bias_delays(folder, "hg")
    slowest = max(delays, key=delays.get)
    final, step = one_db_voltage(folder, slowest)
    figures["model_tau_ns"] = delays[slowest] * 1e9
    figures["model_wake_ns"] = model.wake_time(delays[slowest], final, step) * 1e9
    figures["wake_node_v"] = final
    figures["wake_one_db_mv"] = step * 1e3
    for node, delay in delays.items():
        parts = node.split(".")
        label = parts[-2] if parts[-1] == "gate" else parts[-1]
        figures[f"tau_{label}_ns"] = delay * 1e9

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
    figures["lg_loss_ohm"] = fit.z_lg.real
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dapwing.modelbench")
    parser.add_argument("folder", type=Path, help="run folder ($SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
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
