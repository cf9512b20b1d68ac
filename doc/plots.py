# Datasheet curves
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402
from benches import col_scan_post, scan_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
LIMIT_BYTES = 200_000


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def run(root, bench, corner, name, config="apus_mux"):
    path = os.path.join(root, f"{config}.sim.{bench}", "spec", bench, corner, name)
    if not os.path.isfile(path):
        fail(f"{path} is missing: make plots runs the benches first")
    return path


def read_table(path, names):
    """Columns of a CSV file with a header line, by name."""
    try:
        data = np.genfromtxt(path, delimiter=",", names=True)
    except ValueError as error:
        fail(f"{path}: not a numeric table ({error})")
    if data.dtype.names is None or data.size < 2:
        fail(f"{path}: no header or fewer than two rows")
    missing = [name for name in names if name not in data.dtype.names]
    if missing:
        fail(f"{path}: no column {', '.join(missing)}")
    columns = [np.asarray(data[name], dtype=float) for name in names]
    if not all(np.all(np.isfinite(column)) for column in columns):
        fail(f"{path}: a value is not finite")
    return columns


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT_BYTES:
        fail(f"{path} is {size} bytes, over {LIMIT_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def gain(root, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, (magnitude, _) = measure.read_columns(run(root, "ac", corner, "response.dat"), 2)
        axis.semilogx(frequency, magnitude, color=COLOURS[corner], label=corner)

    # show the band limits
    axis.axhspan(38, 42, color="#dddddd", zorder=0)
    axis.set_xlim(0.01, 1e6)
    axis.set_ylim(0, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Gain from the electrode source to out, core extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center")
    save(figure, os.path.join(folder, "gain.png"))


def rejection(root, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, (ratio,) = measure.read_columns(run(root, "psrr", corner, "rejection.dat"), 1)
        axis.semilogx(frequency, ratio, color=COLOURS[corner], label=corner)

    # draw the mismatch samples at tt thinly
    samples = sorted(name for name in os.listdir(os.path.join(root, "apus_mux.sim.psrr", "spec", "psrr")) if name.startswith("tt_sample_"))
    if not samples:
        fail("the psrr run has no mismatch samples")
    for index, sample in enumerate(samples):
        frequency, (ratio,) = measure.read_columns(run(root, "psrr", sample, "rejection.dat"), 1)
        axis.semilogx(frequency, ratio, color="#888888", linewidth=0.5,
                      label="tt, mismatch samples" if index == 0 else None)

    axis.axhline(40, color="black", linestyle="--", linewidth=1, label="limit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, input-referred (dB)")
    axis.set_title("Supply rejection from VDD, core extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    save(figure, os.path.join(folder, "rejection.png"))


def noise(root, folder):
    path = run(root, "model", "tt", "model_density.csv")
    sources = [
        ("site_follower", "selected follower"),
        ("reference_follower", "reference follower"),
        ("LNA_input_pair", "LNA input pair"),
        ("LNA_mirror_load", "LNA mirror"),
        ("site_current_source", "selected current source"),
        ("reference_current_source", "reference current source"),
        ("low_pass_filter", "low-pass filter"),
        ("bias", "bias"),
    ]
    names = ["frequency_hz", "model_total_nv_rthz", "transistor_total_nv_rthz", "electrolyte_nv_rthz"]
    names += [f"{name}_nv_rthz" for name, _ in sources]
    frequency, model, transistors, electrolyte, *parts = read_table(path, names)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.loglog(frequency, transistors, color="black", linewidth=2.5, label="transistors (.noise)")
    axis.loglog(frequency, model, color="#f1c40f", linewidth=1.2, linestyle="--", label="model, total")
    for (_, label), part in zip(sources, parts):
        axis.loglog(frequency, part, linewidth=0.9, label=label)
    axis.loglog(frequency, electrolyte, color="#888888", linestyle=":", label="electrolyte (not in the row)")

    axis.axvspan(300, 5000, color="#eeeeee", zorder=0)
    axis.set_xlim(1, 10e3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at the site gate (nV/rtHz)")
    axis.set_title("Gate-referred noise density at tt, core extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    save(figure, os.path.join(folder, "noise_density.png"))


def read_cutout(path, names):
    """A wrdata record with one time column and a header line, checked for its columns."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path}: not numeric ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        fail(f"{path}: expected {len(names) + 1} finite columns (time, {', '.join(names)})")
    return data


def change(root, folder):
    data = read_cutout(run(root, "channel", "tt", "change.dat"), ["sel4", "sel5", "settle", "out"])
    time = (data[:, 0] - 1e-3) * 1e6
    figure, (pins, output) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.4]})
    pins.plot(time, data[:, 1], label="sel4")
    pins.plot(time, data[:, 2], label="sel5")
    pins.plot(time, data[:, 3], color="black", linewidth=0.9, label="settle")
    pins.set_ylabel("pin (V)")
    pins.legend(fontsize=8, loc="center right")
    pins.set_title("Site change from 4 to 5 driven by apus_ctrl, tt, core extracted")
    output.plot(time, data[:, 4], color="#c0392b")
    output.set_ylabel("out (V)")
    output.set_xlabel("time after 1 ms (us)")
    for axis in (pins, output):
        axis.grid(True, alpha=0.3)
    save(figure, os.path.join(folder, "site_change.png"))


def recovery(root, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        path = run(root, "overload", corner, "overload_curves.csv")
        time, model, transistors = read_table(path, ["time_s", "model_mv", "transistor_mv"])
        axis.semilogy(time, np.abs(transistors), color=COLOURS[corner], label=f"{corner}, transistors")
        axis.semilogy(time, np.abs(model), color=COLOURS[corner], linestyle="--", linewidth=0.9,
                      label=f"{corner}, model")
    axis.axhline(1, color="black", linewidth=0.8)
    axis.set_xlabel("time after a 0.3 V electrode step (s)")
    axis.set_ylabel("gate offset (mV)")
    axis.set_title("Site gate recovery, ngspice default gmin")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, os.path.join(folder, "recovery.png"))


def regain(root, folder):
    figure, (gate, output) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        data = read_cutout(run(root, "regain", f"{corner}_artefact_0.3", "regain_gate.dat"),
                           ["e3", "out", "gate_reset", "settle"])
        time = (data[:, 0] - 300e-6) * 1e6
        gate.plot(time, data[:, 1] * 1e3, color=COLOURS[corner], label=corner)
        output.plot(time, data[:, 2], color=COLOURS[corner], label=corner)
    gate.axhspan(-10, 10, color="grey", alpha=0.2)
    gate.set_ylabel("site gate (mV)")
    gate.set_title("0.3 V electrode step, then the same site requested again")
    gate.legend(fontsize=8)
    output.set_ylabel("out (V)")
    output.set_xlabel("time after the step (us)")
    for axis in (gate, output):
        axis.grid(True, alpha=0.3)
    save(figure, os.path.join(folder, "regain.png"))


def scan_axes(time, out, recording, site, title):
    """A scan figure: out and the site pins with the record windows shaded, and an axis below for a zoom."""
    figure, (output, pins, zoom) = plt.subplots(3, 1, figsize=(6.4, 6.4),
                                                gridspec_kw={"height_ratios": [1.4, 0.8, 1.2]})
    milliseconds = time * 1e3
    output.plot(milliseconds, out, color="#c0392b", linewidth=0.7)
    for axis in (output, pins):
        axis.fill_between(milliseconds, 0, 1, where=recording, transform=axis.get_xaxis_transform(),
                          color="#dddddd", zorder=0, label="valid high")
    output.set_ylabel("out (V)")
    output.set_title(title)
    pins.step(milliseconds, site, where="post", color="#1f4e9c", label="site")
    pins.set_yticks(range(int(site.max()) + 1))
    pins.set_ylabel("site")
    pins.set_xlabel("time (ms)")
    pins.legend(fontsize=8, loc="upper left")
    for axis in (output, pins, zoom):
        axis.grid(True, alpha=0.3)
    return figure, zoom


def scan(root, folder):
    path = run(root, "scan", "tt", "scan.dat")
    time, traces = measure.read_columns(path, len(scan_post.COLUMNS))
    record = dict(zip(scan_post.COLUMNS, traces))
    out, vcm = record["out"], record["vcm"]
    threshold = np.median(record["vdd"]) / 2
    bits = (record["site0"], record["site1"], record["site2"])
    site = sum((bit > threshold).astype(int) << weight for weight, bit in enumerate(bits))
    figure, zoom = scan_axes(time, out, record["valid"] > threshold, site,
                             "Scan of eight sites by apus_ctrl, tt, core extracted")

    # the visit after the rail-driven one, from its break
    visits = scan_post.windows(time, record["valid"], threshold)
    if len(visits) < 2:
        fail(f"{path}: fewer than two record windows")
    # the break falls on the edge where valid falls, so allow for the two edges' interpolation
    breaks = [moment for moment, sense in scan_post.crossings(time, record["settle"], threshold)
              if sense == 1 and moment > visits[0][1] - 1e-6]
    if not breaks:
        fail(f"{path}: no break after the first record window")
    start = breaks[0]
    near = (time >= start) & (time <= start + 800e-6)
    zoom.plot((time[near] - start) * 1e6, (out[near] - vcm[near]) * 1e3, color="#c0392b", linewidth=0.8)
    zoom.axvline((visits[1][0] - start) * 1e6, color="black", linewidth=0.8, label="valid rises")
    zoom.set_ylim(-40, 40)
    zoom.set_xlabel("time after the break of site 1 (us)")
    zoom.set_ylabel("out - vcm (mV)")
    zoom.legend(fontsize=8, loc="lower right")
    save(figure, os.path.join(folder, "scan.png"))


def column_scan(root, folder):
    path = run(root, "scan", "tt", "col_scan.dat", "apus_col64")
    time, traces = measure.read_columns(path, len(col_scan_post.COLUMNS))
    record = dict(zip(col_scan_post.COLUMNS, traces))
    threshold = np.median(record["vdd"]) / 2
    site = sum((record[f"site{bit}"] > threshold).astype(int) << bit for bit in range(6))
    curve, transistor, model = read_table(run(root, "scan", "tt", "residual_curves.csv", "apus_col64"),
                                          ["time_us", "transistor_mv", "model_mv"])
    figure, zoom = scan_axes(time, record["out"], record["valid"] > threshold, site,
                             "First visits of the 64-site column's scan, tt, schematic")

    # the filter's residual after the rail-driven visit, transistors against the model
    zoom.plot(curve, transistor, color="#c0392b", linewidth=0.9, label="transistors, tones removed")
    zoom.plot(curve, model, color="#1f4e9c", linewidth=0.9, linestyle="--", label="model")
    zoom.set_xlabel("time after the break of site 1 (us)")
    zoom.set_ylabel("out residual (mV)")
    zoom.legend(fontsize=8, loc="lower right")
    save(figure, os.path.join(folder, "col_scan.png"))


def main():
    if len(sys.argv) != 3:
        fail("usage: python3 -m doc.plots SIGNOFF_BUILD_FOLDER OUTPUT_FOLDER")
    root, folder = sys.argv[1:]
    if not os.path.isdir(root):
        fail(f"{root} is not a folder")

    # draw each curve
    try:
        gain(root, folder)
        rejection(root, folder)
        noise(root, folder)
        change(root, folder)
        recovery(root, folder)
        regain(root, folder)
        scan(root, folder)
        column_scan(root, folder)
    except measure.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
