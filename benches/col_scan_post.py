"""Visits of the column's scan, from the scan bench's record"""

import math
import os

import numpy as np

import measure
from benches import scan_post
from model import residual

SITES = 64
COLUMNS = ("out", "valid", "site0", "site1", "site2", "site3", "site4", "site5", "settle", "vcm", "vdd", "idd", "v1")

# visit whose output the bench drives to a rail, and the least offset from vcm that counts as a rail
SATURATED = 0
RAIL_OFFSET = 0.5
RAIL_READ = 50e-6

# times after settle's fall at which the residual of the saturating visit is read, and the curve's span
RESIDUAL_TIMES = (50e-6, 150e-6)
CURVE_TIME = 400e-6
CURVE_STEP = 2e-6
REST_TIME = 2e-3


def read_schedule(path):
    """The deck's schedule: visits, wait and record in seconds, and the tones' base, step and count."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 6:
        raise measure.MeasureError(f"{path}: expected six numbers, got {len(words)}")
    try:
        visits, wait, record, base, step, tones = (float(word) for word in words)
    except ValueError:
        raise measure.MeasureError(f"{path}: not numeric") from None
    if not all(math.isfinite(value) for value in (visits, wait, record, base, step, tones)):
        raise measure.MeasureError(f"{path}: holds a value that is not finite")
    if visits != int(visits) or visits < 2 or tones != int(tones) or tones < 2:
        raise measure.MeasureError(f"{path}: visits and tones must be whole numbers from 2")
    if min(wait, record, base, step) <= 0:
        raise measure.MeasureError(f"{path}: wait, record and the tones must be above zero")
    return {"visits": int(visits), "wait": wait, "record": record, "frequencies":
            tuple(base + step * index for index in range(int(tones)))}


def read_gates(path, visits):
    """Each measured visit's number, site, make time, gate offset in mV and enable lead in us (-1 unread)."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 5:
                raise measure.MeasureError(f"{path}: unreadable line '{line.strip()}'")
            try:
                number, site = int(words[0]), int(words[1])
                make, gate_mv, ahead_us = (float(word) for word in words[2:])
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in (make, gate_mv, ahead_us)):
                raise measure.MeasureError(f"{path}: a value that is not finite on '{line.strip()}'")
            rows.append((number, site, make, gate_mv, ahead_us))
    expected = [(number, number % SITES) for number in range(1, visits)]
    if [(number, site) for number, site, *_ in rows] != expected:
        raise measure.MeasureError(f"{path}: expected visits 1 to {visits - 1} with their sites, in turn")
    return rows


def tone_index(site, frequencies):
    return site % len(frequencies)


def settled_fit(time, out, frequencies, start, stop):
    """A function of time for the offset and tones fitted over one window, to subtract outside it."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 * len(frequencies) + 2:
        raise measure.MeasureError("too few samples in the window to fit its tones")

    def basis(moments):
        moments = np.asarray(moments, dtype=float)
        columns = [np.ones_like(moments)]
        for frequency in frequencies:
            columns += [np.cos(2 * math.pi * frequency * moments), np.sin(2 * math.pi * frequency * moments)]
        return np.column_stack(columns)

    # weight each sample by the time it stands for, as the tone fits do
    moments = time[inside]
    weights = np.sqrt(np.gradient(moments))
    solution, *_ = np.linalg.lstsq(basis(moments) * weights[:, None], out[inside] * weights, rcond=None)
    return lambda at: basis(np.atleast_1d(at)) @ solution


def residuals(time, out, fit, fall, delays):
    """out less the window's fit at each delay after settle's fall."""
    return [float(np.interp(fall + delay, time, out) - fit(fall + delay)[0]) for delay in delays]


def corner_header(run_deck, path):
    """Write the corner's models, options, temperature and supply, the lines of the run's deck ahead of its
    cells, to a header file of their own.

    signoff hands a post script no header, so the model's block deck takes the one in the deck it ran.
    """
    if not os.path.isfile(run_deck):
        raise measure.MeasureError(f"{run_deck}: no such file")
    lines = []
    with open(run_deck) as handle:
        for line in handle:
            if line.strip().lower() == ".include cells.spice":
                break
            lines.append(line)
        else:
            raise measure.MeasureError(f"{run_deck}: no '.include cells.spice' line ends its header")
    if not any(line.lower().startswith(".include") for line in lines) or not any(
            line.lower().startswith(".temp") for line in lines):
        raise measure.MeasureError(f"{run_deck}: its header has no model include or no temperature")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def model_residuals(folder, start, delays):
    """The model's residual at each delay after the break, from the state at the break, less its own rest.

    start is (v1, out) at the break. The model's filter is measured at the run's corner, in a folder of its
    own inside the run folder. Its rest is read 2 ms after the break, where the envelope has long decayed.
    The delays may come in any order.
    """
    model_folder = os.path.join(folder, "residual_model")
    os.makedirs(model_folder, exist_ok=True)
    header = corner_header(os.path.join(folder, "run.sp"), os.path.join(model_folder, "header.spice"))
    netlist = os.path.join(folder, "cells.spice")
    if not os.path.isfile(netlist):
        raise measure.MeasureError(f"{netlist}: no such file")
    parameters = residual.measure_filter(model_folder, header, netlist)
    times = sorted(set(delays))
    levels = residual.residual(parameters, start[0], start[1], times + [REST_TIME])
    found = dict(zip(times, levels[:-1]))
    return [float(found[delay] - levels[-1]) for delay in delays]


def write_curves(path, time, out, fit, brk, delays, model):
    """The transistors' and the model's residual at delays from the break, for the datasheet's plot."""
    transistor = [float(np.interp(brk + delay, time, out) - fit(brk + delay)[0]) for delay in delays]
    with open(path, "w") as handle:
        handle.write("time_us,transistor_mv,model_mv\n")
        for delay, value, model_value in zip(delays, transistor, model):
            handle.write(f"{delay * 1e6:.6g},{value * 1e3:.6g},{model_value * 1e3:.6g}\n")


def difference_db(transistor, model):
    """20 log10 of the transistors' residual over the model's, which must have the same sign."""
    if not (math.isfinite(transistor) and math.isfinite(model)) or transistor == 0 or model == 0:
        raise measure.MeasureError(f"residuals {transistor!r} and {model!r} cannot be compared in dB")
    if (transistor > 0) != (model > 0):
        return None
    return 20 * math.log10(transistor / model)


def supply_current(time, idd, start, stop):
    """Mean current drawn from VDD over a window, in A, from ngspice's branch current."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples of the supply current in a window")
    return -float(np.trapezoid(idd[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    folder = measure.run_folder()
    schedule = read_schedule(os.path.join(folder, "schedule.dat"))
    frequencies = schedule["frequencies"]
    visits = schedule["visits"]
    time, traces = measure.read_columns(os.path.join(folder, "col_scan.dat"), len(COLUMNS))
    record = dict(zip(COLUMNS, traces))
    threshold = float(np.median(record["vdd"])) / 2
    bits = tuple(record[f"site{bit}"] for bit in range(6))

    # find every record window and its site
    windows = scan_post.windows(time, record["valid"], threshold)
    sites = [scan_post.site_at(time, bits, (start + stop) / 2, threshold) for start, stop in windows]
    expected = [number % SITES for number in range(visits)]
    if sites != expected:
        raise measure.MeasureError(f"the record windows show sites {sites}, expected {expected}")
    for start, stop in windows:
        if abs(stop - start - schedule["record"]) > 0.01 * schedule["record"]:
            raise measure.MeasureError(f"a window lasts {(stop - start) * 1e6:.1f} us, not the schedule's record")

    # the saturating visit must end at a rail, read over the last part of its window
    stop = windows[SATURATED][1]
    tail = (time > stop - RAIL_READ) & (time < stop)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("the record has no samples at the end of the saturating visit")
    offset = float(np.median(record["out"][tail] - record["vcm"][tail]))
    print(f"scan: visit {SATURATED} ends {offset:+.3f} V from vcm")
    if abs(offset) < RAIL_OFFSET:
        raise measure.MeasureError(f"visit {SATURATED} did not reach a rail")

    # fit every other window, and read its gate and its supply current
    gates = read_gates(os.path.join(folder, "gates.dat"), visits)
    measured = [(number, site, start, stop) for number, (site, (start, stop)) in enumerate(zip(sites, windows))
                if number != SATURATED]
    gains, leaks, currents = [], [], []
    for (number, site, start, stop), (_, _, _, gate_mv, ahead_us) in zip(measured, gates):
        own = tone_index(site, frequencies)
        gain_db, other_db = scan_post.leak(time, record["out"], own, start, stop, frequencies)
        current = supply_current(time, record["idd"], start, stop)
        lead = f"{ahead_us:.0f} us" if ahead_us >= 0 else "not read"
        print(f"scan: visit {number} site {site} from {start * 1e3:.3f} ms, gain {gain_db:.3f} dB, largest other "
              f"tone {other_db:.1f} dB, gate {gate_mv:+.2f} mV, enabled {lead} ahead, {current * 1e6:.1f} uA")
        gains.append(gain_db)
        leaks.append(other_db)
        currents.append(current)
    print(f"scan_gain_db = {scan_post.farthest(gains, 40.0):.4f}")
    print(f"scan_other_db = {max(leaks):.2f}")
    print(f"scan_gate_mv = {max(abs(row[3]) for row in gates):.3f}")
    print(f"scan_idd_ua = {max(currents) * 1e6:.2f}")

    # read the residual of the saturating visit in the visit after it
    settled = [scan_post.last_fall_before(time, record["settle"], start, threshold) for _, _, start, _ in measured]
    number, site, start, stop = measured[0]
    fall = settled[0]
    fit = settled_fit(time, record["out"], frequencies, start, stop)
    found = residuals(time, record["out"], fit, fall, RESIDUAL_TIMES)

    # compare it with the model, started from v1 and out at the break
    brk = scan_post.last_edge_before(time, record["settle"], fall, threshold, 1)
    state = (float(np.interp(brk, time, record["v1"])), float(np.interp(brk, time, record["out"])))
    delays = [fall - brk + delay for delay in RESIDUAL_TIMES]
    curve = [step * CURVE_STEP for step in range(round(CURVE_TIME / CURVE_STEP))]
    modelled = model_residuals(folder, state, delays + curve)
    predicted = modelled[:len(delays)]
    write_curves(os.path.join(folder, "residual_curves.csv"), time, record["out"], fit, brk, curve,
                 modelled[len(delays):])
    differences = []
    for delay, value, model_value in zip(RESIDUAL_TIMES, found, predicted):
        microseconds = f"{delay * 1e6:.0f}us"
        print(f"scan_residual_{microseconds}_mv = {value * 1e3:.4f}")
        print(f"scan_model_residual_{microseconds}_mv = {model_value * 1e3:.4f}")
        differences.append(difference_db(value, model_value))
    if None in differences:
        print("scan: the model's residual and the transistors' have opposite signs, so no difference is given")
    else:
        print(f"scan_residual_err_db = {max(abs(value) for value in differences):.3f}")

    # refit each window started earlier after settle's fall, to find the shortest wait that would have done
    def other_db(index, start, stop):
        return scan_post.leak(time, record["out"], tone_index(measured[index][1], frequencies), start, stop,
                              frequencies)[1]

    scan_post.print_wait(*scan_post.refitted_wait([(start, stop) for _, _, start, stop in measured], settled,
                                                  other_db))


if __name__ == "__main__":
    measure.report(main)
