"""Low-pass filter residual after a saturating visit"""

import math
import os
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from model import characterise
from model.characterise import SPICEINIT, op_lines
from model import blocks, ngspice
from model.errors import ModelError

PORT_LOAD = 1e-12
RAMP_DELAY = 10e-6
RAMP_TIME = 1e-3
RAMP_STEP = 1e-6
OP_FILE = "lpf_slew_op.txt"
CV_FILE = "lpf_slew_cv.dat"


@dataclass(frozen=True)
class Filter:
    """The filter's two integrators at one corner, in A, S, V and F.

    The first_ fields belong to the first OTA and v1, the second_ fields to the second OTA and out. voltage and
    unit are the C-V table of one MOS capacitor unit, and the offsets are the levels by which out rests above x
    and above v1 at the operating point.
    """

    first_tail: float
    second_tail: float
    first_gm: float
    second_gm: float
    vcm: float
    voltage: tuple
    unit: tuple
    first_units: int
    second_units: int
    first_fixed: float
    second_fixed: float
    first_offset: float = 0.0
    second_offset: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is tuple:
                continue
            if item.type is int:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise ModelError(f"Filter.{item.name} must be a whole number of units, not {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"Filter.{item.name} is {value!r}, not a finite number")
        for name in ("first_tail", "second_tail", "first_gm", "second_gm"):
            if getattr(self, name) <= 0:
                raise ModelError(f"Filter.{name} must be above zero, not {getattr(self, name)!r}")
        for name in ("first_fixed", "second_fixed"):
            if getattr(self, name) < 0:
                raise ModelError(f"Filter.{name} must not be negative, not {getattr(self, name)!r}")

        # keep the C-V table as tuples so that the parameters stay frozen
        voltage, unit = cv_table(self.voltage, self.unit)
        object.__setattr__(self, "voltage", tuple(float(value) for value in voltage))
        object.__setattr__(self, "unit", tuple(float(value) for value in unit))
        if not self.voltage[0] <= self.vcm <= self.voltage[-1]:
            raise ModelError(f"vcm at {self.vcm:g} V is outside the C-V table")


def cv_table(voltage, unit):
    """A C-V table checked for use: four rising voltages at least, each with a capacitance above zero."""
    voltage = np.asarray(voltage, dtype=float)
    unit = np.asarray(unit, dtype=float)
    if voltage.ndim != 1 or voltage.shape != unit.shape or voltage.size < 4:
        raise ModelError("the C-V table needs four points at least, a capacitance for every voltage")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(unit))):
        raise ModelError("the C-V table holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("the C-V table's voltages must rise")
    if np.any(unit <= 0):
        raise ModelError("the C-V table holds a capacitance that is not above zero")
    return voltage, unit


def capacitances(parameters):
    """C1(v1) and C2(out): the MOS capacitor units on each node and its fixed capacitance."""
    law = PchipInterpolator(parameters.voltage, parameters.unit)
    low, high = parameters.voltage[0], parameters.voltage[-1]

    # hold the end values past the table, so that a step across its edge stays finite for the edge event
    def first(voltage):
        return parameters.first_units * law(np.clip(voltage, low, high)) + parameters.first_fixed

    def second(voltage):
        return parameters.second_units * law(np.clip(voltage, low, high)) + parameters.second_fixed

    return first, second


def _times(times):
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise ModelError("the times must be a list of one value at least")
    if not np.all(np.isfinite(times)):
        raise ModelError("a time is not finite")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ModelError("the times must rise from zero or later")
    return times


def states(parameters, v1, out, times):
    """v1 and out (V) at each time (s) after the break, from their levels v1 and out (V) at the break.

    x is held at vcm from the break on:

        C1(v1) dv1/dt = I1 tanh(gm1 (x + offset1 - out) / I1)
        C2(out) dout/dt = I2 tanh(gm2 (v1 + offset2 - out) / I2)
    """
    # Leave out a swing limit on out. In the rail state v1 sits within 9 mV of out, so at the break the second
    # OTA moves out by under 1 mV toward its rail before v1 pulls it back.
    if not isinstance(parameters, Filter):
        raise ModelError("the parameters must be a Filter")
    times = _times(times)
    start = np.array([v1, out], dtype=float)
    if start.shape != (2,) or not np.all(np.isfinite(start)):
        raise ModelError(f"the start state v1 = {v1!r}, out = {out!r} V is not two finite levels")
    low, high = parameters.voltage[0], parameters.voltage[-1]
    if np.any(start < low) or np.any(start > high):
        raise ModelError(f"the start state v1 = {v1:g}, out = {out:g} V is outside the C-V table "
                         f"from {low:g} to {high:g} V")

    first_capacitance, second_capacitance = capacitances(parameters)
    x = parameters.vcm
    first_tail, second_tail = parameters.first_tail, parameters.second_tail
    first_gm, second_gm = parameters.first_gm, parameters.second_gm

    def slope(time, state):
        level_v1, level_out = state
        first_current = first_tail * math.tanh(first_gm * (x + parameters.first_offset - level_out) / first_tail)
        second_current = second_tail * math.tanh(
            second_gm * (level_v1 + parameters.second_offset - level_out) / second_tail)
        return [first_current / first_capacitance(level_v1), second_current / second_capacitance(level_out)]

    # stop where either node leaves the C-V table
    def leaves(time, state):
        return min(state[0] - low, high - state[0], state[1] - low, high - state[1])
    leaves.terminal = True
    leaves.direction = -1

    if times[-1] == 0:
        return np.full(times.size, start[0]), np.full(times.size, start[1])
    solution = solve_ivp(slope, (0.0, times[-1]), start, method="LSODA", t_eval=times, events=[leaves],
                         rtol=1e-9, atol=1e-9)
    if solution.status == 1:
        raise ModelError(f"a node leaves the C-V table {solution.t_events[0][0] * 1e6:.3g} us after the break")
    if solution.status != 0 or solution.y.shape[1] != times.size or not np.all(np.isfinite(solution.y)):
        raise ModelError(f"the integration failed: {solution.message}")
    return solution.y[0], solution.y[1]


def residual(parameters, v1, out, times):
    """out - vcm (V) at each time (s) after the break, from the levels of v1 and out (V) at the break."""
    _, levels = states(parameters, v1, out, times)
    return levels - parameters.vcm


# parameter deck

@dataclass(frozen=True)
class Integrator:
    """One OTA of the filter: its input pair, tail units and output node, by element."""

    pair: tuple
    tails: tuple
    output: str
    feedback: str


def integrator(lpf, node):
    """The OTA whose input device has its gate on a node, traced from that device's source."""
    inputs = [element for element in blocks.connected(lpf, node) if element.nodes[2] != "vss"]
    if len(inputs) != 1:
        raise ModelError(f"lpf has {len(inputs)} input devices on {node}, expected one")
    device = inputs[0]
    tail = device.nodes[2]
    fets = [element for element in lpf.elements if blocks.is_kit_device(element, "fet") and len(element.nodes) == 4]
    partners = [element for element in fets if element.nodes[2] == tail and element is not device]
    tails = [element for element in fets if element.nodes[0] == tail]
    if len(partners) != 1 or not tails:
        raise ModelError(f"the OTA on {node} needs one partner on {tail} and tail units into it")
    partner = partners[0]
    return Integrator((device, partner), tuple(tails), partner.nodes[0], partner.nodes[1])


def capacitor_units(lpf, node):
    """The MOS capacitor units on a node, gate on it and the rest on VSS, all of one size."""
    units = [element for element in blocks.connected(lpf, node)
             if element.nodes[0] == element.nodes[2] == element.nodes[3] == "vss"]
    if not units:
        raise ModelError(f"lpf has no MOS capacitor on {node}")
    first = units[0]
    for unit in units[1:]:
        if unit.model != first.model or unit.parameters != first.parameters:
            raise ModelError(f"lpf's capacitors on {node} differ in size ({first.name} and {unit.name})")
    return units


def fixed_capacitance(lpf, node):
    """The plain capacitors from a node to VSS, such as its wire load, in F."""
    return sum(blocks.spice_value(element.model) for element in lpf.elements
               if element.name.startswith("c") and set(element.nodes) == {node, "vss"})


def topology(netlist):
    """The two OTAs, and the capacitor units on v1 and out, from the lpf subcircuit of a netlist."""
    if not os.path.isfile(netlist):
        raise ModelError(f"{netlist}: no such netlist")
    with open(netlist) as handle:
        cells = ngspice.parse_subcircuits(handle.read())
    for name in ("lpf", "bias"):
        if name not in cells:
            raise ModelError(f"{netlist} has no subcircuit {name}")
    lpf = cells["lpf"]
    first = integrator(lpf, "x")
    second = integrator(lpf, first.output)
    if first.feedback != second.output or second.feedback != second.output:
        raise ModelError(f"lpf's OTAs do not close on their output: {first.feedback}, {second.feedback}, "
                         f"{second.output}")
    if second.output != "out" or "out" not in lpf.ports:
        raise ModelError("lpf's second OTA does not drive its port out")
    units = {node: capacitor_units(lpf, node) for node in (first.output, second.output)}
    if units[first.output][0].parameters != units[second.output][0].parameters:
        raise ModelError("lpf's capacitor units on v1 and out differ in size")
    return lpf, first, second, units


def operating_quantities(first, second):
    """(name, expression) for every op value the filter's parameters take."""
    quantities = []
    for label, stage in (("first", first), ("second", second)):
        quantities += [(f"{label}_tail_{element.name}", blocks.mos_parameter(f"xlpf.{element.name}", element, "id"))
                       for element in stage.tails]
        quantities += [(f"{label}_gm_{element.name}", blocks.mos_parameter(f"xlpf.{element.name}", element, "gm"))
                       for element in stage.pair]
    quantities += [("level_vcm", "v(vcm)"), ("level_x", "v(xlpf.x)"), ("level_v1", f"v(xlpf.{first.output})"),
                   ("level_out", "v(out)"), ("level_lna", "v(vcm_lna)")]
    return quantities


def unit_cv(time, gate, current):
    """One unit's C-V from a slow ramp, C = i / (dV/dt), over the points where the ramp rises."""
    time, gate, current = (np.asarray(values, dtype=float) for values in (time, gate, current))
    if not time.shape == gate.shape == current.shape or time.ndim != 1 or time.size < 8:
        raise ModelError("the ramp record needs eight points at least, a voltage and current at each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ModelError("the ramp record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("the ramp record's times must rise")

    # drop the flat start and the corners of the ramp, where the slope is not the ramp's
    slope = np.gradient(gate, time)
    rising = slope > 0.99 * np.max(slope)
    inner = rising & np.roll(rising, 1) & np.roll(rising, -1)
    inner[[0, -1]] = False
    if np.count_nonzero(inner) < 4:
        raise ModelError("the ramp record does not rise")
    return cv_table(gate[inner], current[inner] / slope[inner])


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_deck(folder, deck, values):
    """Fill a deck from model/decks, run ngspice on it in a folder and check its log."""
    characterise.run_deck(folder, deck, values, "residual")


def filter_from(values, lpf, first, second, units, voltage, capacitance):
    """The Filter from the deck's op values, the netlist's units and wires, and one unit's C-V."""
    def mean_gm(label, stage):
        return sum(values[f"{label}_gm_{element.name}"] for element in stage.pair) / len(stage.pair)

    return Filter(
        first_tail=sum(values[f"first_tail_{element.name}"] for element in first.tails),
        second_tail=sum(values[f"second_tail_{element.name}"] for element in second.tails),
        first_gm=mean_gm("first", first), second_gm=mean_gm("second", second),
        vcm=values["level_vcm"], voltage=tuple(voltage), unit=tuple(capacitance),
        first_units=len(units[first.output]), second_units=len(units[second.output]),
        first_fixed=fixed_capacitance(lpf, first.output),
        second_fixed=fixed_capacitance(lpf, second.output) + PORT_LOAD,
        first_offset=values["level_out"] - values["level_x"],
        second_offset=values["level_out"] - values["level_v1"])


def measure_filter(folder, header, netlist):
    """Run model/decks/lpf_slew.sp in a folder at the corner of a header, and return the Filter."""
    for name, path in (("header", header), ("netlist", netlist)):
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such {name}")
    if not os.path.isdir(folder):
        raise ModelError(f"{folder}: no such folder")
    lpf, first, second, units = topology(netlist)
    unit = units[first.output][0]
    parameters = " ".join(f"{key}={value}" for key, value in unit.parameters.items())

    write_spiceinit(folder)
    run_deck(folder, "lpf_slew.sp", {
        "header": os.path.abspath(header), "cells": os.path.abspath(netlist),
        "port_load": f"{PORT_LOAD:.6g}",
        "capacitor_unit": f"xcv VSS gate VSS VSS {unit.model} {parameters}".rstrip(),
        "ramp_delay": f"{RAMP_DELAY:.6g}", "ramp_end": f"{RAMP_DELAY + RAMP_TIME:.6g}",
        "ramp_step": f"{RAMP_STEP:.6g}",
        "op_values": op_lines(operating_quantities(first, second), OP_FILE),
    })
    values = ngspice.read_values(os.path.join(folder, OP_FILE))
    scale, table = ngspice.read_table(os.path.join(folder, CV_FILE))
    voltage, capacitance = unit_cv(table[scale], table["cv_gate"], table["cv_current"])
    filter_parameters = filter_from(values, lpf, first, second, units, voltage, capacitance)

    first_capacitance, second_capacitance = capacitances(filter_parameters)
    print(f"residual: tails {filter_parameters.first_tail * 1e9:.2f} and {filter_parameters.second_tail * 1e9:.2f} nA, "
          f"gm {filter_parameters.first_gm * 1e6:.3f} and {filter_parameters.second_gm * 1e6:.3f} uS, "
          f"vcm {filter_parameters.vcm:.4f} V")
    print(f"residual: C1 {first_capacitance(filter_parameters.vcm) * 1e12:.2f} pF and "
          f"C2 {second_capacitance(filter_parameters.vcm) * 1e12:.2f} pF at vcm "
          f"({filter_parameters.first_units} and {filter_parameters.second_units} units), "
          f"{first_capacitance(filter_parameters.vcm - 0.5) * 1e12:.2f} and "
          f"{second_capacitance(filter_parameters.vcm - 0.5) * 1e12:.2f} pF 0.5 V below")
    print(f"residual: out rests {filter_parameters.first_offset * 1e3:.3f} mV above x and "
          f"{filter_parameters.second_offset * 1e3:.3f} mV above v1")
    return filter_parameters
