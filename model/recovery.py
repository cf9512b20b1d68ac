"""Overload recovery of a site gate"""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from model.errors import ModelError


def _table(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 4:
        raise ModelError("the I-V table needs four points at least, a current for every voltage")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ModelError("the I-V table holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("the I-V table's voltages must rise")
    return voltage, current


def rest_voltage(voltage, current):
    """Where the current out of the gate crosses zero, rising, exactly once."""
    voltage, current = _table(voltage, current)
    sign = np.sign(current)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(sign == 0)[0]
    if changes.size + zeros.size != 1:
        raise ModelError(f"the gate current crosses zero {changes.size + zeros.size} times, expected once")
    if zeros.size:
        k = zeros[0]
        if 0 < k < voltage.size - 1 and not current[k - 1] < 0 < current[k + 1]:
            raise ModelError("the gate current does not rise through zero")
        return float(voltage[k])
    k = changes[0]
    if not current[k] < 0 < current[k + 1]:
        raise ModelError("the gate current falls through zero, so the gate has no stable rest")
    return float(voltage[k] - current[k] * (voltage[k + 1] - voltage[k]) / (current[k + 1] - current[k]))


def gate_jump(step, coupling, gate):
    """The gate's share of an electrode step at its edge: step C_c / (C_c + C_in)."""
    for name, value in (("coupling", coupling), ("gate", gate)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the {name} capacitance is {value!r}")
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"a step of {step!r} V")
    return step * coupling / (coupling + gate)


def relax(voltage, current, capacitance, start, tolerances=(1e-2, 1e-3), points=400):
    """Integrate C dV/dt = -I(V) from start until V is within each tolerance of its rest.

    Returns the rest voltage, the time at which each tolerance is reached, and the curve (time, V).
    """
    voltage, current = _table(voltage, current)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ModelError(f"the gate capacitance is {capacitance!r}")
    tolerances = sorted(float(value) for value in tolerances)
    if not tolerances or tolerances[0] <= 0:
        raise ModelError("tolerances must be above zero")
    rest = rest_voltage(voltage, current)
    if not voltage[0] <= start <= voltage[-1]:
        raise ModelError(f"the I-V table from {voltage[0]:g} to {voltage[-1]:g} V does not reach {start:g} V")
    if abs(start - rest) <= tolerances[-1]:
        raise ModelError("the gate starts within the widest tolerance")

    # time scale from the conductance at rest
    law = PchipInterpolator(voltage, current)
    conductance = float(law.derivative()(rest))
    if conductance <= 0:
        raise ModelError("the gate's conductance at rest is not positive")
    scale = capacitance / conductance

    events = []
    for tolerance in tolerances:
        def event(time, state, tolerance=tolerance):
            return abs(state[0] - rest) - tolerance
        event.direction = -1
        events.append(event)
    events[0].terminal = True

    solution = solve_ivp(lambda time, state: -law(state[0]) / capacitance, (0.0, 1e4 * scale), [start],
                         method="LSODA", events=events, dense_output=True, rtol=1e-9,
                         atol=tolerances[0] * 1e-4)
    if solution.status == -1:
        raise ModelError(f"the integration failed: {solution.message}")
    times = {}
    for tolerance, hits in zip(tolerances, solution.t_events):
        if hits.size == 0:
            raise ModelError(f"the gate does not come within {tolerance * 1e3:g} mV of rest")
        times[tolerance] = float(hits[0])

    # curve on a grid that is fine at the start and spans the slowest time
    end = times[tolerances[0]]
    grid = np.concatenate(([0.0], np.geomspace(end * 1e-6, end, points)))
    return rest, times, grid, solution.sol(grid)[0]


def recovery(voltage, current, coupling, gate, step, tolerances=(1e-2, 1e-3)):
    """Recovery of a gate after a step at its electrode's source, from the gate node's I-V.

    The gate jumps by its share of the step, then discharges through the total capacitance
    C_c + C_in that it sees with the source held at its new level.
    """
    rest = rest_voltage(voltage, current)
    start = rest + gate_jump(step, coupling, gate)
    return relax(voltage, current, coupling + gate, start, tolerances)
