"""Output shift, walk and in-band content under the supply square, from a ripple bench's two runs."""

import math
import os

import numpy as np

import measure

# Each box is a whole number of the square's periods, so its direct feedthrough averages out.
BOX = 1e-6

# The shift and the walk are read over the last millisecond, which must end 5 ms or more after the make.
WINDOW = 1e-3
LEAD = 5e-3

# The in-band content is read over the last 4 ms, whose 250 Hz bins reach down to 500 Hz.
BAND_WINDOW = 4e-3
BAND = (300.0, 5e3)
TONE = (1e3, 100e-6)
SQUARE_PP = 20e-3


def boxes(time, signal, start, stop):
    """Means of signal over the boxes of BOX from start to stop, by trapezoids on the solver's own points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise measure.MeasureError("time and signal must be vectors of one length, two points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("a time or signal value is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise measure.MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    count = int(round((stop - start) / BOX))
    if count < 2 or abs(count * BOX - (stop - start)) > 1e-3 * BOX:
        raise measure.MeasureError(f"{start:g} to {stop:g} s is not a whole number of {BOX:g} s boxes")

    # integrate once, then read the integral at every box edge
    edges = start + BOX * np.arange(count + 1)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return edges[:-1] + BOX / 2, np.diff(np.interp(edges, time, integral)) / BOX


def shift_and_walk(centres, difference):
    """Mean in V and slope in V/s of the difference from the quiet run, over the last WINDOW."""
    last = centres >= centres[-1] - WINDOW
    if np.count_nonzero(last) < 10:
        raise measure.MeasureError("too few boxes in the last window")
    slope, offset = np.polyfit(centres[last] - centres[last].mean(), difference[last], 1)
    return float(offset), float(slope)


def band_content(centres, difference, low, high):
    """RMS of the difference between low and high Hz, after a quadratic baseline is taken out."""
    span = centres[-1] - centres[0] + BOX
    if not 0 < low < high <= 0.5 / BOX or 1 / span > low:
        raise measure.MeasureError(f"{low:g} to {high:g} Hz cannot be read from {span:g} s of {BOX:g} s boxes")
    scaled = 2 * (centres - centres.mean()) / span
    residue = difference - np.polyval(np.polyfit(scaled, difference, 2), scaled)

    # one-sided power of the bins inside the band
    spectrum = np.fft.rfft(residue)
    frequency = np.fft.rfftfreq(residue.size, BOX)
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise measure.MeasureError(f"no bin lies between {low:g} and {high:g} Hz")
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / residue.size


def figures(quiet, square, make):
    """Shift in mV, walk in mV/ms and in-band content in uVrms at the input, from (time, out) of both runs."""
    stop = min(quiet[0][-1], square[0][-1])
    stop = math.floor(stop / BOX + 1e-9) * BOX
    if not math.isfinite(make) or stop - make < LEAD:
        raise measure.MeasureError(f"the record ends {(stop - make) * 1e3:.3f} ms after the make, under {LEAD * 1e3:g} ms")
    start = stop - BAND_WINDOW
    centres, quiet_boxes = boxes(*quiet, start, stop)
    _, square_boxes = boxes(*square, start, stop)
    difference = square_boxes - quiet_boxes
    shift, walk = shift_and_walk(centres, difference)

    # refer the band to the input by the quiet run's own 1 kHz gain
    (amplitude,) = measure.tone_amplitudes(*quiet, [TONE[0]], start, stop)
    gain = amplitude / TONE[1]
    if not gain > 1:
        raise measure.MeasureError(f"the quiet run's 1 kHz gain is {gain:g}, so its tone is missing")
    inband = band_content(centres, difference, *BAND) / gain
    return shift * 1e3, walk, inband * 1e6, 20 * math.log10(gain)


def main():
    folder = measure.run_folder()
    with open(os.path.join(folder, "run.log")) as handle:
        found = measure.figures_from_log(handle.read(), ["make", "square_pp"])
    if abs(found["square_pp"] - SQUARE_PP) > 0.1 * SQUARE_PP:
        raise measure.MeasureError(f"the supply's square is {found['square_pp'] * 1e3:.2f} mVpp, not {SQUARE_PP * 1e3:g}")
    quiet = measure.read_columns(os.path.join(folder, "quiet.dat"), 1)
    square = measure.read_columns(os.path.join(folder, "square.dat"), 1)
    shift_mv, walk, inband_uv, gain_db = figures((quiet[0], quiet[1][0]), (square[0], square[1][0]), found["make"])
    print(f"ripple_gain_db = {gain_db:.4f}")
    print(f"ripple_shift_signed_mv = {shift_mv:.4f}")
    print(f"ripple_shift_mv = {abs(shift_mv):.4f}")
    print(f"ripple_walk_signed_mv_ms = {walk:.5f}")
    print(f"ripple_walk_mv_ms = {abs(walk):.5f}")
    print(f"ripple_inband_uv = {inband_uv:.5f}")


if __name__ == "__main__":
    measure.report(main)
