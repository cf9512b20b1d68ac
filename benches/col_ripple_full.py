"""Column under the supply square at every corner"""

import glob
import math
import os
import sys

import measure
from benches import col_scan_full

ROOT = col_scan_full.ROOT
FOLDER = os.path.join(ROOT, "build", "col_ripple_full")
SUMMARY = os.path.join(ROOT, "doc", "col_ripple.rst")
CORNERS = col_scan_full.CORNERS
PHASES = {"0.8u": "0.2 us after a rising edge", "0.3u": "0.2 us after a falling edge"}
BENCH = "ripple_full"
COMMAND = "make col-ripple"

# the ripple rows, as (printed figure, most), and the signed figures the record shows
LIMITS = {"ripple_shift_mv": 40.0, "ripple_walk_mv_ms": 2.0, "ripple_inband_uv": 1.0}
SHOWN = ["ripple_gain_db", "ripple_shift_signed_mv", "ripple_walk_signed_mv_ms"]


def bench_lines():
    return [f'name = "{BENCH}"', f'deck = "{ROOT}/benches/col_ripple.sp"', 'post = "python3 -m benches.ripple_post"',
            'as_printed = ["ripple_walk_mv_ms", "ripple_inband_uv", "ripple_shift_mv"]', "minutes = 240"]


def read_post(text):
    """The ripple figures printed in one run's post log."""
    figures = measure.figures_from_log(text, list(LIMITS) + SHOWN)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
    return figures


def misses(figures):
    return [name for name, most in LIMITS.items() if figures[name] > most]


def run_folder(runs, corner, phase):
    """The one run folder of a corner and a phase under signoff's output."""
    found = glob.glob(os.path.join(runs, "spec", BENCH, f"{corner}_square_delay_{phase}*"))
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} run folders for {corner} at square_delay={phase}, expected one")
    return found[0]


def summary(results, failed):
    lines = ["Column under the supply square", "==============================", "",
             f"This record was written by ``{COMMAND}`` (``python3 -m benches.col_ripple_full``) from schematic",
             "runs of ``benches/col_ripple.sp`` at tt, ss_cold and ff_hot, every cell from its schematic. Site 5",
             "is requested from reset in select mode, and the run is made on a quiet supply and again with a",
             "20 mVpp, 1 MHz square (5 ns edges) in series with VDD. settle falls 0.2 us after a rising or a",
             "falling edge of the square. The shift and the walk are read over the last 1 ms, which ends 5.1 ms",
             "after the make, and the in-band content over the last 4 ms, referred to the input by the 1 kHz",
             "gain. The limits are 40 mV, 2 mV/ms and 1 uVrms.", ""]
    for key in failed:
        lines += [f"The run at {key[0]} with settle {PHASES[key[1]]} failed: {failed[key]}", ""]
    if results:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - settle falls",
                  "     - gain (dB)", "     - shift (mV)", "     - walk (mV/ms)", "     - in band (uVrms)",
                  "     - misses"]
        for corner in CORNERS:
            for phase, words in PHASES.items():
                figures = results.get((corner, phase))
                if figures is None:
                    continue
                bad = misses(figures)
                lines += [f"   * - {corner}", f"     - {words}", f"     - {figures['ripple_gain_db']:.2f}",
                          f"     - {figures['ripple_shift_signed_mv']:+.2f}",
                          f"     - {figures['ripple_walk_signed_mv_ms']:+.3f}",
                          f"     - {figures['ripple_inband_uv']:.4f}", f"     - {', '.join(bad) if bad else 'none'}"]
        lines += [""]
    return "\n".join(lines) + "\n"


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--summary"]):
        raise measure.MeasureError(f"usage: python3 -m benches.col_ripple_full [--summary], not {' '.join(arguments)}")
    runs = os.path.join(FOLDER, "runs")
    status = 0

    # run every corner and phase side by side, unless only the summary is asked for
    if not arguments:
        status = col_scan_full.run_long("col_ripple_full", FOLDER, BENCH, bench_lines(),
                                        ["--at", "square_delay=" + ",".join(PHASES)], len(CORNERS) * len(PHASES))

    # read every run's post log, failures too
    results, failed = {}, {}
    for corner in CORNERS:
        for phase in PHASES:
            try:
                post = os.path.join(run_folder(runs, corner, phase), "post.log")
                if not os.path.isfile(post):
                    raise measure.MeasureError("it wrote no post log, so its run did not finish")
                with open(post) as handle:
                    results[(corner, phase)] = read_post(handle.read())
            except (OSError, measure.MeasureError) as error:
                failed[(corner, phase)] = str(error)
    with open(SUMMARY, "w") as handle:
        handle.write(summary(results, failed))
    print(f"col_ripple_full: wrote {SUMMARY}")
    if status != 0 or failed:
        sys.exit(1)


if __name__ == "__main__":
    measure.report(main)
