"""apus_ctrl through the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)

# each size's work folder and configuration, the product's size first
RUNS = {
    8: (os.path.join(ROOT, "build", "flow"), os.path.join(FLOW_DIR, "config.mk")),
    64: (os.path.join(ROOT, "build", "flow64"), os.path.join(FLOW_DIR, "config64.mk")),
}
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

# the largest slack that is still a timed path; OpenSTA reports an untimed design as 1e30
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_sites(arguments):
    """The size to run, the product's 8 sites or the one that '--sites N' names."""
    if not arguments:
        return 8
    if len(arguments) == 1 and arguments[0].startswith("--sites="):
        arguments = arguments[0].split("=", 1)
    if len(arguments) != 2 or arguments[0] != "--sites":
        raise FlowError(f"unreadable arguments '{' '.join(arguments)}', expected none or '--sites N'")
    if not re.fullmatch(r"\d+", arguments[1]) or int(arguments[1]) not in RUNS:
        raise FlowError(f"--sites {arguments[1]}: the flow has runs for {' and '.join(map(str, RUNS))} sites")
    return int(arguments[1])


def count_drc(text):
    """The number of violations in a detailed-route DRC report; an empty report has none."""
    count = 0
    open_entry = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise FlowError(f"DRC report line {number}: a violation without a bbox line before it")
            count += 1
            open_entry = True
        elif line.startswith("\tsrcs:") and open_entry:
            pass
        elif line.startswith("\tbbox =") and open_entry:
            open_entry = False
        else:
            raise FlowError(f"DRC report line {number}: unreadable '{line.rstrip()}'")
    if open_entry:
        raise FlowError("DRC report ends inside a violation")
    return count


def last_count(text, pattern, what):
    """The number in the last line of a log that matches pattern."""
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if not values:
        raise FlowError(f"the log has no line with {what}")
    return int(values[-1])


def route_violations(log):
    """The detailed router's own count after its last pass."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "the router's violation count")


def antenna_violations(log):
    """Nets that break an antenna rule in the last check of the route log."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "the antenna check's net count")


STA_RESULT = re.compile(
    r"^sta_result setup_ns (\S+) hold_ns (\S+) unrouted (\S+) endpoints (\S+)\s*$", re.MULTILINE)


def read_sta_result(text):
    """Worst setup and hold slack in ns, unrouted nets and timing endpoints from one STA run."""
    matches = STA_RESULT.findall(text)
    if len(matches) != 1:
        raise FlowError(f"the STA log has {len(matches)} result lines, expected exactly one")
    setup, hold, unrouted, endpoints = matches[0]
    try:
        result = {"setup_ns": float(setup), "hold_ns": float(hold),
                  "unrouted": int(unrouted), "endpoints": int(endpoints)}
    except ValueError:
        raise FlowError(f"unreadable STA result '{' '.join(matches[0])}'") from None
    for name in ("setup_ns", "hold_ns"):
        if not math.isfinite(result[name]) or abs(result[name]) > LARGEST_SLACK_NS:
            raise FlowError(f"{name} of {result[name]:g} is not the slack of a timed path")
    if result["endpoints"] < 1 or result["unrouted"] < 0:
        raise FlowError(f"an STA run with {result['endpoints']} endpoints and {result['unrouted']} unrouted nets")
    return result


def combine(drc, antennas, corners):
    """The bench's figures: violations, and the worse slack of the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    unrouted = max(result["unrouted"] for result in corners.values())
    return {
        "violations": drc + antennas + unrouted,
        "setup_slack_ns": min(result["setup_ns"] for result in corners.values()),
        "hold_slack_ns": min(result["hold_ns"] for result in corners.values()),
    }


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def make(arguments, log_path, work, config):
    # Keep an outer make's flags out of the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"] + arguments
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-15:]
        for line in tail:
            print(f"flow: make: {line}")
        raise FlowError(f"make {' '.join(arguments)} failed (exit {result.returncode}), see {log_path}")


def flow_variable(name, work, config):
    """A variable as the flow's make sets it from the configuration."""
    log_path = os.path.join(work, f"print_{name}.log")
    make(["-s", f"print-{name}"], log_path, work, config)
    values = re.findall(rf"^{name}: (.*)$", read_text(log_path), flags=re.MULTILINE)
    if len(values) != 1 or not values[0].strip():
        raise FlowError(f"the flow does not set {name}")
    return values[0].strip()


def run_sta(corner, liberty, results, work):
    # time the final database at one library corner
    log_path = os.path.join(work, f"sta_{corner}.log")
    environment = dict(os.environ,
                       STA_LIBERTY=liberty,
                       STA_ODB=os.path.join(results, "6_final.odb"),
                       STA_SPEF=os.path.join(results, "6_final.spef"),
                       STA_SDC=os.path.join(FLOW_DIR, "constraint.sdc"))
    for name in ("STA_LIBERTY", "STA_ODB", "STA_SPEF"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"{environment[name]}: no such file")
    command = ["openroad", "-exit", "-no_init", "-threads", "2", os.path.join(FLOW_DIR, "sta.tcl")]
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = read_text(log_path)
    errors = [line for line in text.splitlines() if re.match(r"\[ERROR|Error:", line)]
    if status.returncode != 0 or errors:
        for line in errors:
            print(f"flow: openroad: {line}")
        raise FlowError(f"STA at the {corner} corner failed (exit {status.returncode}), see {log_path}")
    return read_sta_result(text)


def main():
    sites = read_sites(sys.argv[1:])
    work, config = RUNS[sites]
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    started = time.time()

    # start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    print(f"flow: SITES {sites}, configuration {os.path.basename(config)}")
    print(f"flow: work folder {work}")

    # run the stock flow stage by stage
    for stage in STAGES:
        stage_started = time.time()
        make([stage], os.path.join(work, f"make_{stage}.log"), work, config)
        print(f"flow: {stage} done in {time.time() - stage_started:.0f} s")

    # read the routing checks
    results = flow_variable("RESULTS_DIR", work, config)
    reports = flow_variable("REPORTS_DIR", work, config)
    logs = flow_variable("LOG_DIR", work, config)
    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    drc = count_drc(read_text(os.path.join(reports, "5_route_drc.rpt")))
    if drc != route_violations(route_log):
        raise FlowError(f"the DRC report lists {drc} violations, the router counted {route_violations(route_log)}")
    antennas = antenna_violations(route_log)
    if antennas > 0 and not read_text(os.path.join(reports, "drt_antennas.log")).strip():
        raise FlowError(f"the route log counts {antennas} antenna violations and the report is empty")
    print(f"flow: {drc} DRC violations after detailed routing, {antennas} nets with antenna violations")

    # time both library corners with parasitics
    corners = {}
    for corner in CORNERS:
        liberty = flow_variable(f"{corner.upper()}_LIB_FILES", work, config)
        corners[corner] = run_sta(corner, liberty, results, work)
        result = corners[corner]
        print(f"flow: {corner} corner ({os.path.basename(liberty)}): setup slack {result['setup_ns']:.3f} ns, "
              f"hold slack {result['hold_ns']:.3f} ns, {result['endpoints']} endpoints, "
              f"{result['unrouted']} unrouted nets")

    figures = combine(drc, antennas, corners)
    print(f"flow: finished in {time.time() - started:.0f} s")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
