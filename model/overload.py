"""Overload recovery on transistors against the model"""

import csv
import math
import os

import numpy as np

from model import ngspice, noise, recovery
from model.errors import ModelError, measure

STEP_TIME = 10e-3
STEP = 0.3
TOLERANCES = (1e-2, 1e-3)


def last_crossing(time, value, tolerance, start):
    """Time after start at which |value| falls within tolerance for good, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time and value must be vectors of one length, with time rising")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("a time or value is not finite")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value) > tolerance))[0]
    if outside.size == 0:
        raise ModelError(f"the record never leaves {tolerance * 1e3:g} mV after {start:g} s")
    last = outside[-1]
    if last == time.size - 1:
        raise ModelError(f"the record ends before it comes within {tolerance * 1e3:g} mV")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(value[last]), abs(value[last + 1])
    return t0 + (t1 - t0) * (v0 - tolerance) / (v0 - v1) - start


def main():
    folder = measure.run_folder()
    scale, admittance = ngspice.read_table(os.path.join(folder, "overload_admittance.dat"))
    scale_iv, iv = ngspice.read_table(os.path.join(folder, "overload_iv.dat"))
    scale_tran, tran = ngspice.read_table(os.path.join(folder, "overload_tran.dat"))
    for table, name in ((admittance, "admittance_im"), (iv, "current"), (tran, "relative")):
        if name not in table:
            raise ModelError(f"no column {name}")

    # model, from the same run's I-V and gate capacitance
    gate = float(np.median(admittance["admittance_im"] / (2 * math.pi * admittance[scale])))
    coupling = noise.electrode().capacitance
    rest, model_times, model_time, model_voltage = recovery.recovery(
        iv[scale_iv], iv["current"], coupling, gate, STEP, TOLERANCES)
    print(f"overload: gate capacitance {gate * 1e15:.1f} fF, rest {rest * 1e3:.3f} mV, "
          f"jump {recovery.gate_jump(STEP, coupling, gate) * 1e3:.1f} mV")

    # transistors, and the largest gap between the two curves once the follower has settled
    time = tran[scale_tran]
    relative = tran["relative"]
    transistor = {tolerance: last_crossing(time, relative, tolerance, STEP_TIME) for tolerance in TOLERANCES}
    inside = (time > STEP_TIME + 1e-3) & (time < STEP_TIME + model_time[-1])
    model_on_grid = np.interp(time[inside] - STEP_TIME, model_time, model_voltage - rest)
    gap = float(np.max(np.abs(model_on_grid - relative[inside])))
    print(f"overload: model and transistors differ by at most {gap * 1e3:.3f} mV from 1 ms after the step")

    # write both curves on the model's grid for a datasheet plot, from its first point after the 1 us edge
    path = os.path.join(folder, "overload_curves.csv")
    after = model_time > 0
    on_model_grid = np.interp(model_time[after] + STEP_TIME, time, relative)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "model_mv", "transistor_mv"])
        for moment, model_value, transistor_value in zip(model_time[after], model_voltage[after] - rest,
                                                         on_model_grid):
            writer.writerow([f"{moment:.6g}", f"{model_value * 1e3:.6g}", f"{transistor_value * 1e3:.6g}"])
    print(f"overload: wrote the gate's relaxation after the step, model and transistors, to {path}")

    for tolerance in TOLERANCES:
        millivolts = f"{tolerance * 1e3:g}mv"
        print(f"model_recovery_{millivolts}_s = {model_times[tolerance]:.4g}")
        print(f"recovery_{millivolts}_s = {transistor[tolerance]:.4g}")
    print(f"recovery_gap_mv = {gap * 1e3:.4f}")


if __name__ == "__main__":
    measure.report(main)
