"""Noise figure and per-block added noise factor from an ngspice .noise run."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .rawfile import find_plot

BOLTZMANN = 1.380649e-23
T0 = 290.0


@dataclass
class NoiseResult:
    frequency: float
    factor: float
    blocks: dict

    @property
    def nf_db(self):
        return 10.0 * math.log10(self.factor)


def _squared(plot, name):
    kind = plot.kind(name)
    values = plot.real(name)
    if kind == "voltage-density":
        return values**2
    if kind == "voltage^2-density":
        return values
    raise MeasurementError(
        f"{plot.path}: '{name}' is a {kind}, expected a voltage noise density"
    )


def device_contributions(plot):
    """Output noise power density of each device, keyed by ngspice's device name.

    ngspice names a device's total onoise_NAME or onoise.NAME and its parts
    NAME_thermal, NAME.id and so on, so a name that extends another name is a part.
    """
    devices = {}
    for name in plot.names:
        lowered = name.lower()
        if lowered == "onoise_spectrum" or not lowered.startswith("onoise"):
            continue
        if len(lowered) < 8 or lowered[6] not in "._":
            continue
        devices[lowered[7:]] = name

    totals = {}
    for device, name in devices.items():
        is_part = any(
            device != other and device.startswith(other) and device[len(other)] in "._"
            for other in devices
        )
        if not is_part:
            totals[device] = _squared(plot, name)
    return totals


def instance_path(device):
    """Instance path of a device, without the type letter ngspice puts first."""
    match = re.fullmatch(r"[a-z]\.(x.+)", device)
    return match.group(1) if match else device


def block_name(device, top, depth):
    parts = instance_path(device).split(".")[:-1]
    if len(parts) <= 1 or parts[0] != top:
        return "other"
    return re.sub(r"\W", "_", "_".join(parts[1 : 1 + depth]))


def noise_figure(path, rs=50.0, frequency=2.44e9, top="xdut", depth=1, tolerance=1.0):
    """F referred to T0 for a source of resistance rs, and each block's share of F - 1.

    The bench's source resistor must be noiseless, so inoise_spectrum holds the
    DUT's noise alone, referred to the source EMF.
    """
    plot = find_plot(path, ("frequency", "inoise_spectrum", "onoise_spectrum"))
    frequencies = plot.real("frequency")
    distance = np.abs(frequencies - frequency)
    index = int(np.argmin(distance))
    if distance[index] > tolerance:
        raise MeasurementError(
            f"{path}: no noise point within {tolerance:g} Hz of {frequency:.9g} Hz"
        )

    source = 4.0 * BOLTZMANN * T0 * rs
    input_power = _squared(plot, "inoise_spectrum")[index]
    output_power = _squared(plot, "onoise_spectrum")[index]
    if not input_power > 0.0 or not output_power > 0.0:
        raise MeasurementError(f"{path}: noise density is zero or negative")
    factor = 1.0 + input_power / source

    totals = device_contributions(plot)
    if not totals:
        raise MeasurementError(
            f"{path}: no per-device noise vectors "
            "(give .noise its points-per-summary argument)"
        )
    total = sum(values[index] for values in totals.values())
    if not math.isclose(total, output_power, rel_tol=1e-6):
        raise MeasurementError(
            f"{path}: per-device noise adds up to {total:.6g} V^2/Hz, "
            f"but onoise_spectrum is {output_power:.6g} V^2/Hz"
        )

    # Output noise of the source alone is source * gain^2, with gain = onoise/inoise.
    source_at_output = source * output_power / input_power
    blocks = {}
    for device, values in totals.items():
        block = block_name(device, top, depth)
        blocks[block] = blocks.get(block, 0.0) + float(values[index] / source_at_output)
    blocks.setdefault("other", 0.0)

    return NoiseResult(float(frequencies[index]), float(factor), blocks)
