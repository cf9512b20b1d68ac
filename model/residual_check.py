"""Low-pass filter residual, model against transistors"""

import argparse
import csv
import math
import os
import re

import numpy as np

from model import ngspice, residual
from model.errors import ModelError, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("lpf", "bias")
DRIVE_TIME = 10e-6
LNA_EDGE = 1e-6
HOLD = 1e-3
SETTLE = 10e-6
PIN_EDGE = 1e-9
AFTER = (50e-6, 150e-6)
RECORD = 200e-6
STEP = 0.2e-6
LNA_RESISTANCE = 7.8e3
RAILS = {"low": "0", "high": "{vdd}"}
LEAST_SWING = 0.3
WITHIN = 20e-3

CORNERS = {
    "tt": None,
    "ss_cold": {"fet": "ss", "values": "high", "rescap": "res_high__cap_high", "temp": "0", "vdd": "1.62"},
    "ff_hot": {"fet": "ff", "values": "low", "rescap": "res_low__cap_low", "temp": "70", "vdd": "1.98"},
}


def corner_header(text, corner):
    """A corner's header made from signoff's tt header, with each of the tt names replaced."""
    if corner not in CORNERS:
        raise ModelError(f"no corner named {corner}, only {', '.join(CORNERS)}")
    if "parameters_fet_tt" not in text or "corners/tt" not in text:
        raise ModelError("the header is not a tt header")
    if not re.search(r"^\.temp\s+\S+\s*$", text, re.MULTILINE) or not re.search(
            r"^\.param\s+vdd\s*=\s*\S+\s*$", text, re.MULTILINE):
        raise ModelError("the header has no .temp or no vdd line")
    settings = CORNERS[corner]
    if settings is None:
        return text

    replacements = [
        ("parameters_fet_tt", f"parameters_fet_{settings['fet']}"),
        ("corners/tt", f"corners/{settings['fet']}"),
        ("parameters_res_nom", f"parameters_res_{settings['values']}"),
        ("parameters_cap_nom", f"parameters_cap_{settings['values']}"),
        ("res_typical__cap_typical", settings["rescap"]),
    ]
    for old, new in replacements:
        if old not in text:
            raise ModelError(f"the tt header has no {old}")
        text = text.replace(old, new)
    text = re.sub(r"^\.temp\s+\S+\s*$", f".temp {settings['temp']}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={settings['vdd']}", text, flags=re.MULTILINE)
    return re.sub(r"\A\* tt\s*$", f"* {corner}", text, flags=re.MULTILINE)


def check_includes(text):
    """Fail on any file that a header includes and this machine does not have."""
    paths = re.findall(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", text, re.MULTILINE)
    if not paths:
        raise ModelError("the header includes no files")
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise ModelError(f"the header includes files that are not there: {', '.join(missing)}")


def error_db(model, transistor):
    """20 log10 of the model's residual over the transistors'; opposite signs are an error."""
    for name, value in (("model", model), ("transistor", transistor)):
        if not math.isfinite(value) or value == 0:
            raise ModelError(f"the {name} residual is {value!r}")
    if (model > 0) != (transistor > 0):
        raise ModelError(f"the model's residual {model * 1e3:.3f} mV and the transistors' "
                         f"{transistor * 1e3:.3f} mV have opposite signs")
    return 20 * math.log10(model / transistor)


def first_within(time, value, tolerance, start):
    """The first time from start at which |value| comes within tolerance, interpolated, less start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time and value must be vectors of one length, with time rising")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or not tolerance > 0:
        raise ModelError("a time or value is not finite, or the tolerance is not above zero")
    after = np.nonzero(time >= start)[0]
    if after.size == 0 or abs(value[after[0]]) <= tolerance:
        raise ModelError(f"the record does not start outside {tolerance * 1e3:g} mV at {start:g} s")
    inside = after[np.abs(value[after]) <= tolerance]
    if inside.size == 0:
        raise ModelError(f"the record never comes within {tolerance * 1e3:g} mV")
    k = inside[0]
    v0, v1 = abs(value[k - 1]), abs(value[k])
    return time[k - 1] + (time[k] - time[k - 1]) * (v0 - tolerance) / (v0 - v1) - start


def edge(time, level, threshold, rising):
    """The first time at which a level crosses a threshold in one direction."""
    above = level > threshold
    crossings = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if crossings.size == 0:
        raise ModelError(f"settle never {'rises' if rising else 'falls'} through {threshold:g} V")
    k = crossings[0]
    return time[k] + (time[k + 1] - time[k]) * (threshold - level[k]) / (level[k + 1] - level[k])


def write_netlist(folder):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as source:
                handle.write(source.read().rstrip() + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.residual_check",
                                     description="the lpf's residual after a rail, model against transistors")
    parser.add_argument("folder", help="run folder, made if missing")
    parser.add_argument("--header", required=True, help="signoff's tt corner header")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--rail", default="low", choices=list(RAILS), help="the rail the LNA output is driven to")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)

    # corner header and netlist
    if not os.path.isfile(arguments.header):
        raise ModelError(f"{arguments.header}: no such header")
    with open(arguments.header) as handle:
        text = corner_header(handle.read(), arguments.corner)
    check_includes(text)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    netlist = write_netlist(folder)
    print(f"residual: corner {arguments.corner}, input to the {arguments.rail} rail, in {folder}")

    # parameters, then the transistors through a rail and a break
    parameters = residual.measure_filter(folder, header, netlist)
    rest = ngspice.read_values(os.path.join(folder, residual.OP_FILE))["level_lna"]
    break_time = DRIVE_TIME + LNA_EDGE + HOLD
    settle_time = break_time + PIN_EDGE + SETTLE
    stop = settle_time + RECORD
    residual.run_deck(folder, "lpf_rail.sp", {
        "header": header, "cells": netlist, "rest": f"{rest:.6g}", "rail": RAILS[arguments.rail],
        "drive_time": f"{DRIVE_TIME:.9g}", "drive_end": f"{DRIVE_TIME + LNA_EDGE:.9g}",
        "break_time": f"{break_time:.9g}", "break_end": f"{break_time + LNA_EDGE:.9g}",
        "settle_rise": f"{break_time + PIN_EDGE:.9g}", "settle_time": f"{settle_time:.9g}",
        "settle_fall": f"{settle_time + PIN_EDGE:.9g}", "lna_resistance": f"{LNA_RESISTANCE:.9g}",
        "port_load": f"{residual.PORT_LOAD:.9g}", "step": f"{STEP:.9g}", "stop": f"{stop:.9g}",
    })
    scale, table = ngspice.read_table(os.path.join(folder, "lpf_rail.dat"))
    time = table[scale]
    if time[-1] < stop * (1 - 1e-6):
        raise ModelError(f"the transistor record ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")

    # check the break where the deck put it
    threshold = 0.5 * float(np.median(table["level_vdd"]))
    rise = edge(time, table["level_settle"], threshold, True)
    fall = edge(time, table["level_settle"], threshold, False)
    if abs(rise - break_time) > 0.2e-6 or abs(fall - settle_time) > 0.2e-6:
        raise ModelError(f"settle is high from {rise * 1e6:.2f} to {fall * 1e6:.2f} us, not from "
                         f"{break_time * 1e6:.2f} to {settle_time * 1e6:.2f} us")

    # rail state at the break
    v1 = float(np.interp(break_time, time, table["level_v1"]))
    out = float(np.interp(break_time, time, table["level_out"]))
    vcm = float(np.interp(break_time, time, table["level_vcm"]))
    print(f"residual: at the break v1 is {(v1 - vcm) * 1e3:.1f} mV and out {(out - vcm) * 1e3:.1f} mV "
          f"from vcm")
    if min(abs(v1 - vcm), abs(out - vcm)) < LEAST_SWING:
        raise ModelError(f"the rail left v1 or out less than {LEAST_SWING * 1e3:.0f} mV from vcm")

    # model from the transistors' state at the break, on a fine grid and at the two times
    grid = np.arange(0.0, stop - break_time, 0.1e-6)
    model_curve = residual.residual(parameters, v1, out, grid)
    transistor_curve = table["level_out"] - table["level_vcm"]
    after = [settle_time - break_time + delay for delay in AFTER]
    model_values = residual.residual(parameters, v1, out, after)
    transistor_values = [float(np.interp(break_time + moment, time, transistor_curve)) for moment in after]
    model_within = first_within(grid, model_curve, WITHIN, settle_time - break_time)
    transistor_within = first_within(time, transistor_curve, WITHIN, settle_time)

    path = os.path.join(folder, "residual_curves.csv")
    on_grid = np.interp(grid + break_time, time, transistor_curve)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_after_settle_us", "model_mv", "transistor_mv"])
        for moment, model_value, transistor_value in zip(grid, model_curve, on_grid):
            writer.writerow([f"{(moment - settle_time + break_time) * 1e6:.4g}", f"{model_value * 1e3:.6g}",
                             f"{transistor_value * 1e3:.6g}"])
    print(f"residual: wrote out - vcm from the break, model and transistors, to {path}")

    # figures, the decibels last since opposite signs stop the check
    print(f"break_v1_mv = {(v1 - vcm) * 1e3:.4f}")
    print(f"break_out_mv = {(out - vcm) * 1e3:.4f}")
    for delay, model_value, transistor_value in zip(AFTER, model_values, transistor_values):
        label = f"residual_{delay * 1e6:.0f}us"
        print(f"{label}_transistor_mv = {transistor_value * 1e3:.4f}")
        print(f"{label}_model_mv = {model_value * 1e3:.4f}")
    print(f"within_{WITHIN * 1e3:.0f}mv_transistor_us = {transistor_within * 1e6:.3f}")
    print(f"within_{WITHIN * 1e3:.0f}mv_model_us = {model_within * 1e6:.3f}")
    for delay, model_value, transistor_value in zip(AFTER, model_values, transistor_values):
        print(f"residual_{delay * 1e6:.0f}us_err_db = {error_db(model_value, transistor_value):.4f}")


if __name__ == "__main__":
    measure.report(main)
