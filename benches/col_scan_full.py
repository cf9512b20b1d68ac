"""Full scan of the column at every corner"""

import math
import os
import re
import subprocess
import sys

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "apus_col64.toml")
FOLDER = os.path.join(ROOT, "build", "col_scan_full")
SUMMARY = os.path.join(ROOT, "doc", "col_scan_full.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCH = "scan_full"
COMMAND = "make col-scan-full"

# the column's scan rows, as (figure, least, most)
LIMITS = {"gain_db": (38.0, 42.0), "other_db": (None, -60.0), "gate_mv": (None, 10.0)}

VISIT = re.compile(r"^scan: visit (\d+) site (\d+) from ([-\d.]+) ms, gain ([-\d.]+) dB, largest other tone "
                   r"([-\d.]+) dB, gate ([-+\d.]+) mV, enabled (?:[-\d.]+ us|not read) ahead, ([-\d.]+) uA$")
FIGURE = re.compile(r"^(scan_\w+) = (\S+)$")


def config_text(source, bench=None):
    """The column's configuration up to its first bench, with one long bench (the full scan unless another
    is given as its TOML lines) as its only bench."""
    head = source.split("\n[[bench]]", 1)[0]
    if "[library]" not in head or "[[corner]]" not in head:
        raise measure.MeasureError("the column's configuration has no corners or no library ahead of its benches")
    head = head.replace('schematic = "cells/', f'schematic = "{ROOT}/cells/')
    if bench is None:
        bench = [f'name = "{BENCH}"', f'deck = "{ROOT}/benches/col_scan_full.sp"',
                 'post = "python3 -m benches.col_scan_post"', "minutes = 180"]
    return head.rstrip() + "\n" + "\n".join(["", "[[bench]]"] + bench + [""])


def read_post(text):
    """Per-visit rows and figures from one corner's post log."""
    visits, figures = [], {}
    for line in text.splitlines():
        if line.startswith("scan: visit") and "ends" not in line:
            match = VISIT.match(line)
            if not match:
                raise measure.MeasureError(f"unreadable visit line '{line}'")
            number, site = int(match.group(1)), int(match.group(2))
            values = [float(match.group(index)) for index in range(3, 8)]
            if not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"a value that is not finite on '{line}'")
            visits.append({"visit": number, "site": site, "start_ms": values[0], "gain_db": values[1],
                           "other_db": values[2], "gate_mv": values[3], "idd_ua": values[4]})
        elif match := FIGURE.match(line):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable figure line '{line}'") from None
    if not visits:
        raise measure.MeasureError("the post log has no visit lines")
    return visits, figures


def misses(row):
    """The figures of one visit that are outside the column's scan rows."""
    found = []
    for name, (least, most) in LIMITS.items():
        value = abs(row[name]) if name == "gate_mv" else row[name]
        if (least is not None and value < least) or (most is not None and value > most):
            found.append(name)
    return found


def revisit_ms(wait_us, record_ms, sites=64):
    """Time between two visits of one site: break, SETTLE, wait and record for every site."""
    return sites * (0.1e-3 + 10e-3 + wait_us * 1e-3 + record_ms)


def summary(results, failed):
    """The reST summary of the full scan: per-visit table, worst figures and shortest wait."""
    lines = ["Full column scan", "================", "",
             f"This record was written by ``{COMMAND}`` (``python3 -m benches.col_scan_full``) from schematic runs",
             "of ``benches/col_scan_full.sp`` at tt, ss_cold and ff_hot. The controller scans with SITES = 64,",
             "WAIT = 4000 and RECORD = 20000 (400 us and 2 ms). Visit 0 is driven to a rail, visits 1 to 63",
             "record sites 1 to 63 and visit 64 records site 0 again. Every site carries a 100 uV tone at",
             "1 kHz + 0.5 kHz (k mod 8).", ""]
    for corner in failed:
        lines += [f"The run at {corner} failed: {failed[corner]}", ""]
    corners = [corner for corner in CORNERS if corner in results]
    if corners:
        lines += ["Worst figures", "-------------", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - corner", "     - gain (dB)", "     - largest other tone (dB)", "     - gate (mV)",
                  "     - supply (uA)", "     - shortest wait (us)", "     - visits outside a row"]
        for corner in corners:
            visits, figures = results[corner]
            bad = [str(row["visit"]) for row in visits if misses(row)]
            wait = figures.get("scan_wait_us")
            lines += [f"   * - {corner}", f"     - {figures.get('scan_gain_db', math.nan):.2f}",
                      f"     - {figures.get('scan_other_db', math.nan):.1f}",
                      f"     - {figures.get('scan_gate_mv', math.nan):.2f}",
                      f"     - {figures.get('scan_idd_ua', math.nan):.1f}",
                      f"     - {wait:.0f}" if wait is not None else "     - none found",
                      f"     - {', '.join(bad) if bad else 'none'}"]
        waits = [results[corner][1].get("scan_wait_us") for corner in corners]
        lines += [""]
        if None in waits:
            lines += ["At one corner at least no wait up to 400 us kept every window at or under -60 dB.", ""]
        else:
            longest = max(waits)
            lines += [f"The shortest wait that holds at every corner run is {longest:.0f} us. With it a site is",
                      f"revisited every {revisit_ms(longest, 1.0):.1f} ms with 1 ms record windows and every",
                      f"{revisit_ms(longest, 2.0):.1f} ms with 2 ms windows.", ""]
        lines += ["Visits", "------", "", ".. list-table::", "   :header-rows: 1", "", "   * - visit", "     - site"]
        for corner in corners:
            lines += [f"     - gain {corner}", f"     - other {corner}", f"     - gate {corner}"]
        tables = {corner: {row["visit"]: row for row in results[corner][0]} for corner in corners}
        numbers = sorted(set().union(*(table.keys() for table in tables.values())))
        for number in numbers:
            site = next(table[number]["site"] for table in tables.values() if number in table)
            lines += [f"   * - {number}", f"     - {site}"]
            for corner in corners:
                row = tables[corner].get(number)
                if row is None:
                    lines += ["     - ", "     - ", "     - "]
                    continue
                flag = " (miss)" if misses(row) else ""
                lines += [f"     - {row['gain_db']:.2f}{flag}", f"     - {row['other_db']:.1f}",
                          f"     - {row['gate_mv']:+.2f}"]
    return "\n".join(lines) + "\n"


def run_long(label, folder, bench, bench_lines=None, options=(), jobs=len(CORNERS)):
    """Write the one-bench configuration into folder and run the bench at every corner side by side with
    signoff sim, the runs under folder/runs; return signoff's exit status."""
    os.makedirs(folder, exist_ok=True)
    with open(CONFIG) as handle:
        text = config_text(handle.read(), bench_lines)
    config = os.path.join(folder, "config.toml")
    with open(config, "w") as handle:
        handle.write(text)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(CORNERS), *options, "-j", str(jobs),
               "--out", os.path.join(folder, "runs")]
    print(f"{label}: " + " ".join(command))
    return subprocess.run(command, cwd=ROOT).returncode


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--summary"]):
        raise measure.MeasureError(f"usage: python3 -m benches.col_scan_full [--summary], not {' '.join(arguments)}")
    runs = os.path.join(FOLDER, "runs")
    status = 0

    # run the three corners side by side, unless only the summary is asked for
    if not arguments:
        status = run_long("col_scan_full", FOLDER, BENCH)

    # read every corner's post log, failures too
    results, failed = {}, {}
    for corner in CORNERS:
        log = os.path.join(runs, "spec", BENCH, corner, "post.log")
        try:
            with open(log) as handle:
                results[corner] = read_post(handle.read())
        except (OSError, measure.MeasureError) as error:
            failed[corner] = str(error)
    with open(SUMMARY, "w") as handle:
        handle.write(summary(results, failed))
    print(f"col_scan_full: wrote {SUMMARY}")
    if status != 0 or failed:
        sys.exit(1)


if __name__ == "__main__":
    measure.report(main)
