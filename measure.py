"""Measurements on ngspice results for the apus-mux benches."""

import math
import os
import re
import subprocess
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, pairs):
    """Read an ngspice wrdata file of real vectors: one (scale, value) pair of columns for each vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not numeric ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * pairs:
        raise MeasureError(f"{path}: expected {2 * pairs} columns and two rows at least, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    for column in range(2, 2 * pairs, 2):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the vectors are on different grids")
    return scale, [data[:, column + 1] for column in range(0, 2 * pairs, 2)]


def band_rms(frequency, density, low, high):
    """RMS over [low, high] of a noise density in units/sqrt(Hz), by trapezoids on its square."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.shape != power.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be vectors of one length, two points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise MeasureError("a frequency or density is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if not 0 < low < high or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    # clip the sweep to the band, with interpolated edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, power)
    return math.sqrt(np.trapezoid(values, grid))


def resample_log(frequency, values, grid):
    """Positive values given at frequency, interpolated in log-log onto grid, which they must cover."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency and values must be vectors of one length, with frequency rising")
    if np.any(values <= 0) or np.any(frequency <= 0) or np.any(grid <= 0):
        raise MeasureError("log interpolation needs positive frequencies and values")
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the values do not cover the grid")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def tone_amplitudes(time, signal, frequencies, start, stop, order=2):
    """Amplitude of each tone at the given frequencies, fitted from start to stop over a polynomial baseline."""
    return np.abs(tone_phasors(time, signal, frequencies, start, stop, order))


def tone_phasors(time, signal, frequencies, start, stop, order=2):
    """Phasor of each tone at the given frequencies, fitted from start to stop over a polynomial baseline.

    A tone A cos(2 pi f t + phi), with t the record's own time, has the phasor A exp(j phi).

    The tones and a baseline of the given order (2: offset, slope and square term) are fitted together by
    least squares. Each sample is weighted by the time it stands for, so the short steps that ngspice takes
    at an edge do not outweigh the rest of the record.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a time or signal value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("the tones need a list of finite frequencies")
    if np.any(frequencies <= 0):
        raise MeasureError("a tone's frequency must be above zero")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a tone's frequency is given twice")
    if not isinstance(order, int) or order < 0:
        raise MeasureError(f"the baseline order {order} is not a whole number from 0")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"{start:g} to {stop:g} s is not a window")
    if time.size == 0 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")

    # keep the window, with enough samples for the unknowns and for the highest tone
    inside = (time >= start) & (time <= stop)
    time = time[inside]
    signal = signal[inside]
    unknowns = order + 1 + 2 * frequencies.size
    if time.size <= unknowns:
        raise MeasureError(f"{time.size} points from {start:g} to {stop:g} s are too few for {unknowns} unknowns")
    step = np.max(np.diff(time))
    if step >= 0.5 / np.max(frequencies):
        raise MeasureError(f"steps of up to {step:g} s are too long for {np.max(frequencies):g} Hz")

    # baseline in Legendre terms on the window scaled to [-1, 1], then a sine and cosine per tone
    scaled = (2 * time - start - stop) / (stop - start)
    phase = 2 * math.pi * np.outer(time, frequencies)
    matrix = np.hstack((np.polynomial.legendre.legvander(scaled, order), np.sin(phase), np.cos(phase)))

    # weight each sample by half the span to its neighbours
    weight = np.empty_like(time)
    weight[1:-1] = (time[2:] - time[:-2]) / 2
    weight[0] = (time[1] - time[0]) / 2
    weight[-1] = (time[-1] - time[-2]) / 2
    root = np.sqrt(weight)
    matrix = matrix * root[:, None]

    # refuse terms that the window cannot tell apart, such as two close tones or one slower than the window
    if np.linalg.cond(matrix) > 100:
        raise MeasureError(f"the tones and the baseline cannot be told apart from {start:g} to {stop:g} s")
    solution = np.linalg.lstsq(matrix, signal * root, rcond=None)[0]
    sines, cosines = solution[order + 1:].reshape(2, -1)
    return cosines - 1j * sines


def worst(figures):
    """The name and value of the highest figure, for figures where higher is worse."""
    if not figures:
        raise MeasureError("no figures to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name = max(figures, key=figures.get)
    return name, figures[name]


def settle_time(time, signal, tolerance):
    """Time from the start of the record until the signal stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 10 or np.any(np.diff(time) < 0):
        raise MeasureError("time and signal must be vectors of one length, ten points at least, with time rising")
    final = signal[-1]
    if final == 0 or not np.all(np.isfinite(signal)):
        raise MeasureError("the final value is zero or a value is not finite")
    error = np.abs(signal / final - 1)

    # the last tenth of the record must be still, or there is no final value
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.max(error[tail]) > tolerance / 5:
        raise MeasureError("the signal has not settled by the end of the record")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # interpolate the crossing after the last sample outside
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    return t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) - time[0]


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures_from_log(text, names):
    """The values printed as 'name = number' in an ngspice log, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not in the log: {', '.join(missing)}")
    return found


def report(main):
    """Run a post script's main, and turn a measurement error into an Error line and a failed exit."""
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def least(figures):
    """The name and value of the lowest figure, for figures where lower is worse."""
    name, value = worst({key: -value for key, value in figures.items()})
    return name, -value


def tian_loop_gain(v_input, v_return, i_input):
    """Loop gain from a Tian probe at a break between the amplifier input and the return side.

    The voltage run gives v_input and v_return (v_input = v_return + injection). The current run
    injects 1 A into the joined node and gives i_input, the part of it that flows into the amplifier input.
    """
    v_input, v_return, i_input = (np.asarray(x, dtype=complex) for x in (v_input, v_return, i_input))
    if not v_input.shape == v_return.shape == i_input.shape:
        raise MeasureError("the probe's vectors differ in length")
    if np.any(v_input == 0) or np.any(i_input == 0):
        raise MeasureError("the probe's amplifier side carries no signal")
    voltage_ratio = -v_return / v_input
    current_ratio = (1 - i_input) / i_input
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, loop_gain):
    """Unity-gain frequency, phase margin in degrees and gain margin in dB of a negative-feedback loop.

    The phase is counted in (-360, 0] at the crossover, so a lead of whole turns picked up below it (a
    second loop that the probe does not open can add one) does not count as margin. The gain margin is
    None where the phase never reaches -180 degrees above the crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency and loop gain must be vectors of one length, with frequency rising")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1 in the sweep")

    # first crossing of 1, interpolated in log frequency and log magnitude
    k = below[0]
    position = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + position * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    crossover = float(np.exp(log_f))
    phase_at = phase[k - 1] + position * (phase[k] - phase[k - 1])
    turns = np.ceil(phase_at / 360.0)
    phase = phase - 360.0 * turns
    phase_margin = 180.0 + phase_at - 360.0 * turns

    # first phase crossing of -180 degrees above the crossover
    gain_margin = None
    beyond = np.nonzero((phase <= -180.0) & (frequency > crossover))[0]
    if beyond.size:
        j = beyond[0]
        share = (phase[j - 1] + 180.0) / (phase[j - 1] - phase[j])
        gain_db = 20 * np.log10(magnitude[j - 1]) + share * 20 * np.log10(magnitude[j] / magnitude[j - 1])
        gain_margin = float(-gain_db)
    return crossover, float(phase_margin), gain_margin


def harmonic_distortion(amplitudes):
    """Total harmonic distortion from a fundamental's amplitude followed by its harmonics' amplitudes."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("distortion needs a fundamental and one harmonic at least, all finite")
    if np.any(amplitudes < 0) or amplitudes[0] <= 0:
        raise MeasureError("an amplitude is negative, or the fundamental is zero")
    return math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def level_at(levels, values, target):
    """First level at which values, rising with the level, reach target, interpolated in log-log."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape or levels.size < 2:
        raise MeasureError("levels and values must be vectors of one length, two points at least")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("a level or value is not finite")
    if np.any(levels <= 0) or np.any(values <= 0) or target <= 0 or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise, and levels, values and target be positive")
    above = np.flatnonzero(values >= target)
    if above.size == 0:
        raise MeasureError(f"no level reaches {target:g}: the highest value is {values.max():g}")
    if above[0] == 0:
        raise MeasureError(f"the lowest level already reaches {target:g}")
    low, high = above[0] - 1, above[0]
    share = (math.log(target) - math.log(values[low])) / (math.log(values[high]) - math.log(values[low]))
    return math.exp(math.log(levels[low]) + share * (math.log(levels[high]) - math.log(levels[low])))


def subcircuit(netlist, name):
    """The lines of the one subcircuit called name in a netlist, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    starts = [n for n, line in enumerate(lines) if [t.lower() for t in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} {name} subcircuits, expected exactly one")

    # find the end, refusing a nested subcircuit
    for n in range(starts[0] + 1, len(lines)):
        first = lines[n].split()[:1]
        if first and first[0].lower() == ".subckt":
            raise MeasureError(f"line {n + 1}: a subcircuit inside {name}")
        if first and first[0].lower() == ".ends":
            return lines[starts[0]:n + 1]
    raise MeasureError(f"the {name} subcircuit has no .ends")


def element_tokens(body, element):
    """The index and the tokens of the one line of a subcircuit body that places element."""
    hits = [n for n, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == element]
    return only_line(body, hits, element)


def only_line(body, hits, element):
    """The index and the tokens of the one hit among a subcircuit body's lines, which must not be continued;
    element names what was looked for in the errors."""
    if len(hits) != 1:
        raise MeasureError(f"{element} is on {len(hits)} lines of {body[0].split()[1]}, expected exactly one")
    hit = hits[0]
    if hit + 1 < len(body) and body[hit + 1].lstrip().startswith("+"):
        raise MeasureError(f"the {element} line is continued on the next line")
    return hit, body[hit].split()


def signoff_inputs():
    """The model header and the cells' netlist that signoff hands a command bench."""
    paths = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable, "")
        if not os.path.isfile(path):
            raise MeasureError(f"{variable} is not set to a file")
        paths.append(path)
    return paths


SIMULATION_ERROR = re.compile(r"^\s*error\b|aborted|doanalyses", re.IGNORECASE)


def simulation_errors(log):
    """The lines of an ngspice log that report a failed or stopped simulation."""
    return [line for line in log.splitlines() if SIMULATION_ERROR.search(line)]


def run_bench_deck(template, folder, header, cells, label):
    """Run a bench deck with the model header and the cells put after its title line, and return the
    text of its log."""
    with open(template) as handle:
        title, rest = handle.read().split("\n", 1)
    deck = os.path.join(folder, f"{label}_run.sp")
    with open(deck, "w") as handle:
        handle.write(f'{title}\n.include "{header}"\n.include "{cells}"\n{rest}')
    run_ngspice(deck, folder, label)
    with open(os.path.splitext(deck)[0] + ".log") as handle:
        return handle.read()


def run_ngspice(deck, folder, label):
    """Run a deck in batch in folder, keep its log beside it, and fail on any error line."""
    print(f"{label}: running ngspice on {deck}")
    log_path = os.path.splitext(deck)[0] + ".log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        errors = simulation_errors(handle.read())
    for line in errors:
        print(f"{label}: ngspice: {line.strip()}")
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}), see {log_path}")
