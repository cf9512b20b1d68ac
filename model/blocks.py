"""Model parameters from block simulations"""

import math
import re

import numpy as np

from model.errors import ModelError, measure

MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
ELEMENT_GENERATORS = ("_thermal", "_1overf", "_id", "_rs", "_shot")


def is_kit_device(element, kind):
    return element.model.startswith("sky130_fd_pr__") and kind in element.model


def mos_name(path, element):
    """The MOS inside a kit device, as ngspice names it (m.path.msky130_fd_pr__...)."""
    return f"m.{path}.m{element.model}"


def mos_parameter(path, element, parameter):
    return f"@{mos_name(path, element)}[{parameter}]"


def capacitance_parameter(path):
    return f"@c.{path}.c1[capacitance]"


def resistance_parameters(path):
    return [f"@r.{path}.rbody[resistance]", f"@r.{path}.rhead[resistance]"]


def noise_vectors(path, element):
    """The noise vectors of one device's generators, summed per device by ngspice."""
    if is_kit_device(element, "fet"):
        return [f"onoise.{mos_name(path, element)}"]
    if is_kit_device(element, "res_"):
        return [f"onoise_r.{path}.rbody", f"onoise_r.{path}.rhead"]
    return []


def matching(subcircuit, pattern):
    """The elements of a subcircuit whose whole name matches a pattern."""
    found = [element for element in subcircuit.elements if re.fullmatch(pattern, element.name)]
    if not found:
        raise ModelError(f"subcircuit {subcircuit.name} has no element named like {pattern}")
    return found


def connected(subcircuit, gate, kind="fet"):
    """The kit MOS devices of a subcircuit whose gate is on a given net."""
    found = [element for element in subcircuit.elements
             if is_kit_device(element, kind) and len(element.nodes) == 4 and element.nodes[1] == gate]
    if not found:
        raise ModelError(f"subcircuit {subcircuit.name} has no device with its gate on {gate}")
    return found


def between(subcircuit, first, second):
    """The kit MOS devices of a subcircuit whose drain and source are on two given nets."""
    found = [element for element in subcircuit.elements
             if is_kit_device(element, "fet") and len(element.nodes) == 4
             and {element.nodes[0], element.nodes[2]} == {first, second}]
    if not found:
        raise ModelError(f"subcircuit {subcircuit.name} has no device between {first} and {second}")
    return found


def capacitors_between(subcircuit, first, second):
    """The kit capacitors of a subcircuit between two nets, either way round."""
    return [element for element in subcircuit.elements
            if is_kit_device(element, "cap_") and set(element.nodes[:2]) == {first, second}]


def device_totals(columns):
    """The noise vectors that hold a whole device's output noise, without its separate generators."""
    totals = {}
    for name, column in columns.items():
        if name.startswith("onoise.m."):
            if name.rsplit(".", 1)[-1] in MOS_GENERATORS:
                continue
        elif name.startswith(("onoise_r.", "onoise_d.")):
            if name.endswith(ELEMENT_GENERATORS):
                continue
        else:
            continue
        totals[name] = column
    return totals


def check_totals(columns, tolerance=0.01):
    """Check that the devices' noise adds up to the output's, so that no generator is left out."""
    totals = device_totals(columns)
    if "onoise_spectrum" not in columns or not totals:
        raise ModelError("the noise table has no output spectrum or no device vectors")
    summed = np.sqrt(sum(column ** 2 for column in totals.values()))
    spectrum = columns["onoise_spectrum"]
    if np.any(spectrum <= 0) or np.max(np.abs(summed / spectrum - 1)) > tolerance:
        raise ModelError("the devices' noise does not add up to the output noise")
    return totals


def power_of(columns, vectors):
    """Sum of the squares of the named noise vectors."""
    missing = [vector for vector in vectors if vector not in columns]
    if missing:
        raise ModelError(f"not in the noise table: {', '.join(missing)}")
    if not vectors:
        raise ModelError("no noise vectors to add")
    return sum(columns[vector] ** 2 for vector in vectors)


def instance_path(vector):
    """The instance path in a device's noise vector, such as xlna.xrsd.rbody in onoise_r.xlna.xrsd.rbody."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise_d."):
        if vector.startswith(prefix):
            return vector[len(prefix):]
    raise ModelError(f"{vector} is not a device's noise vector")


def power_under(totals, prefix):
    """Sum of the squares of every device total under one instance path, such as xbias."""
    names = [name for name in totals if instance_path(name).startswith(prefix + ".")]
    if not names:
        raise ModelError(f"no noise vectors under {prefix}")
    return sum(totals[name] ** 2 for name in names), names


def magnitude(table, stem):
    """|re + j im| of two columns named stem_re and stem_im."""
    return np.abs(complex_of(table, stem))


def complex_of(table, stem):
    for part in ("_re", "_im"):
        if stem + part not in table:
            raise ModelError(f"no column {stem + part}")
    return table[stem + "_re"] + 1j * table[stem + "_im"]


def on_grid(scale, values, grid):
    """Positive values moved onto another frequency grid in log-log."""
    return measure.resample_log(scale, values, grid)


def current_density(frequency, power, scale, transimpedance):
    """Current noise density (A^2/Hz) of devices from their output power and the transimpedance to the output."""
    return power / on_grid(scale, transimpedance, frequency) ** 2


def median_between(frequency, values, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise ModelError(f"no points from {low:g} to {high:g} Hz")
    return float(np.median(values[inside]))


def at_frequency(frequency, values, target):
    """Linear value at one frequency, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz is outside the sweep")
    return np.interp(math.log(target), np.log(frequency), values)


def corners(frequency, gain, reference=1e3):
    """The -3 dB frequencies below and above a reference frequency of a band-pass magnitude."""
    level = at_frequency(frequency, gain, reference) / math.sqrt(2)
    below = np.nonzero((frequency < reference) & (gain < level))[0]
    above = np.nonzero((frequency > reference) & (gain < level))[0]
    if below.size == 0 or above.size == 0:
        raise ModelError("the sweep does not reach both -3 dB points")

    def crossing(k, j):
        share = (math.log(gain[k]) - math.log(level)) / (math.log(gain[k]) - math.log(gain[j]))
        return math.exp(math.log(frequency[k]) + share * (math.log(frequency[j]) - math.log(frequency[k])))

    low = crossing(below[-1] + 1, below[-1])
    high = crossing(above[0] - 1, above[0])
    return low, high


def upper_corner(frequency, gain, reference=100.0):
    """The -3 dB frequency above a reference frequency of a low-pass magnitude."""
    level = at_frequency(frequency, gain, reference) / math.sqrt(2)
    above = np.nonzero((frequency > reference) & (gain < level))[0]
    if above.size == 0:
        raise ModelError("the sweep does not reach the -3 dB point")
    k, j = above[0] - 1, above[0]
    share = (math.log(gain[k]) - math.log(level)) / (math.log(gain[k]) - math.log(gain[j]))
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[j]) - math.log(frequency[k])))


SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    """A SPICE number with its scale suffix, such as 20f or 1.5meg."""
    match = SPICE_VALUE.fullmatch(text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)
