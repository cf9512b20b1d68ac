"""Gain and leak of every visit of the scan, and the shortest wait, from the scan bench's record."""

import math
import os

import numpy as np

import measure

SITES = 8
TONE = 100e-6
FREQUENCIES = tuple(1e3 + 500 * site for site in range(SITES))

# visit whose output the bench drives to a rail, and the least offset from vcm that counts as a rail
SATURATED = 0
RAIL_OFFSET = 0.5
RAIL_READ = 50e-6

# leak limit that the shortest wait is found for, and the step of the search
LEAK_LIMIT_DB = -60
WAIT_STEP = 10e-6

COLUMNS = ("out", "valid", "site0", "site1", "site2", "settle", "vcm", "vdd")


def crossings(time, level, threshold):
    """Times where level crosses threshold, interpolated, with +1 for a rise and -1 for a fall."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or time.shape != level.shape or time.size < 2:
        raise measure.MeasureError("time and level must be vectors of one length, two points at least")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(level)):
        raise measure.MeasureError("time must rise and every level must be finite")
    high = level > threshold
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], level[index], level[index + 1]
        found.append((t0 + (t1 - t0) * (threshold - v0) / (v1 - v0), 1 if high[index + 1] else -1))
    return found


def windows(time, valid, threshold):
    """(start, stop) of every whole pulse of valid: a rise followed by a fall."""
    edges = crossings(time, valid, threshold)
    if valid[0] > threshold:
        raise measure.MeasureError("valid is high at the start of the record")
    result = []
    for (start, rise), (stop, fall) in zip(edges[0::2], edges[1::2]):
        if rise != 1 or fall != -1:
            raise measure.MeasureError("valid's edges do not alternate")
        result.append((start, stop))
    return result


def site_at(time, bits, at, threshold):
    """The site that the site pins (bit 0 first) show at time at."""
    code = 0
    for weight, bit in enumerate(bits):
        code |= int(np.interp(at, time, bit) > threshold) << weight
    return code


def last_fall_before(time, settle, at, threshold):
    """Time of the last fall of settle before at."""
    return last_edge_before(time, settle, at, threshold, -1)


def last_edge_before(time, settle, at, threshold, direction):
    """Time of the last fall (direction -1) or rise (+1) of settle before at."""
    edges = [moment for moment, sense in crossings(time, settle, threshold) if sense == direction and moment < at]
    if not edges:
        raise measure.MeasureError(f"settle does not {'fall' if direction == -1 else 'rise'} before {at:g} s")
    return edges[-1]


def leak(time, out, own, start, stop, frequencies=FREQUENCIES):
    """Gain of tone own in dB, and the largest other tone in dB relative to it, over one window."""
    amplitudes = measure.tone_amplitudes(time, out, frequencies, start, stop)
    own_amplitude = amplitudes[own]
    if own_amplitude <= 0:
        raise measure.MeasureError(f"site {own}'s tone fitted to zero")
    others = np.delete(amplitudes, own)
    other_db = 20 * math.log10(max(np.max(others), 1e-300) / own_amplitude)
    return 20 * math.log10(own_amplitude / TONE), other_db


def farthest(gains, centre):
    """The gain farthest from centre, for a band around it."""
    if not gains:
        raise measure.MeasureError("no gains to choose from")
    for gain in gains:
        if not math.isfinite(gain):
            raise measure.MeasureError(f"gain {gain} is not finite")
    return max(gains, key=lambda gain: abs(gain - centre))


def shortest_wait(candidates, leaks, limit):
    """Least candidate wait from which every longer one keeps the leak at or under limit, or None."""
    if len(candidates) != len(leaks) or not candidates:
        raise measure.MeasureError("each candidate wait needs one leak")
    if any(later <= earlier for earlier, later in zip(candidates, candidates[1:])):
        raise measure.MeasureError("candidate waits must rise")
    if not all(math.isfinite(value) for value in leaks):
        raise measure.MeasureError("a leak is not finite")
    found = None
    for wait, value in reversed(list(zip(candidates, leaks))):
        if value > limit:
            break
        found = wait
    return found


def refitted_wait(windows, falls, other_db):
    """The wait that the record holds, and the shortest one that would have kept every window at the limit.

    Each (start, stop) window is refitted from its fall of settle plus each candidate wait, and other_db(index,
    start, stop) gives window index's largest other tone in dB over a span.
    """
    if len(windows) != len(falls) or not windows:
        raise measure.MeasureError("each window needs one fall of settle")
    wait = min(start - fall for (start, _), fall in zip(windows, falls))
    candidates = [WAIT_STEP * step for step in range(int(wait / WAIT_STEP + 1e-6) + 1)]
    worst = np.full(len(candidates), -math.inf)
    for index, ((start, stop), fall) in enumerate(zip(windows, falls)):
        trial = [other_db(index, fall + each, fall + each + stop - start) for each in candidates]
        worst = np.maximum(worst, trial)
    return wait, shortest_wait(candidates, list(worst), LEAK_LIMIT_DB)


def print_wait(wait, least):
    if least is None:
        print(f"scan: no wait up to {wait * 1e6:.0f} us keeps every window at or under {LEAK_LIMIT_DB} dB")
    else:
        print(f"scan_wait_us = {least * 1e6:.0f}")


def main():
    folder = measure.run_folder()
    time, traces = measure.read_columns(os.path.join(folder, "scan.dat"), len(COLUMNS))
    record = dict(zip(COLUMNS, traces))
    threshold = float(np.median(record["vdd"])) / 2
    bits = (record["site0"], record["site1"], record["site2"])

    # find every record window and its site
    visits = windows(time, record["valid"], threshold)
    sites = [site_at(time, bits, (start + stop) / 2, threshold) for start, stop in visits]
    if sites != list(range(SITES)):
        raise measure.MeasureError(f"the record windows show sites {sites}, expected 0 to {SITES - 1} in turn")

    # the saturating visit must end at a rail, read over the last part of its window
    stop = visits[SATURATED][1]
    tail = (time > stop - RAIL_READ) & (time < stop)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError(f"the record has no samples in the last {RAIL_READ * 1e6:g} us of site {SATURATED}'s window")
    offset = float(np.median(record["out"][tail] - record["vcm"][tail]))
    print(f"scan: site {SATURATED} ends its visit {offset:+.3f} V from vcm")
    if abs(offset) < RAIL_OFFSET:
        raise measure.MeasureError(f"site {SATURATED}'s visit did not reach a rail")

    # fit every other window
    measured = [(site, start, stop) for site, (start, stop) in zip(sites, visits) if site != SATURATED]
    gains, leaks = [], []
    for site, start, stop in measured:
        gain_db, other_db = leak(time, record["out"], site, start, stop)
        print(f"scan: site {site} from {start * 1e3:.3f} ms, gain {gain_db:.3f} dB, largest other tone {other_db:.1f} dB")
        gains.append(gain_db)
        leaks.append(other_db)
    print(f"scan_gain_db = {farthest(gains, 40.0):.4f}")
    print(f"scan_other_db = {max(leaks):.2f}")

    # refit each window started earlier after settle's fall, to find the shortest wait that would have done
    settled = [last_fall_before(time, record["settle"], start, threshold) for _, start, _ in measured]
    print_wait(*refitted_wait([(start, stop) for _, start, stop in measured], settled,
                              lambda index, start, stop: leak(time, record["out"], measured[index][0], start, stop)[1]))


if __name__ == "__main__":
    measure.report(main)
