"""Select controller testbenches in Icarus."""

import os
import re
import subprocess
import sys
import time

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/apus_ctrl.sv"]

# the product's size and a large one
SITES = [8, 64]

# testbench, its sources besides the RTL, the figures that it prints, and its parameters that are set to
# the RTL's defaults
BENCHES = [
    ("apus_ctrl_tb", ["tb/apus_ctrl_tb.sv", "tb/apus_ctrl_ref.sv"], ["failures"],
     {"PRODUCT_WAIT": "WAIT", "PRODUCT_RECORD": "RECORD"}),
    ("apus_ctrl_reset_tb", ["tb/apus_ctrl_reset_tb.sv"], ["failures", "reset_unknowns"], {}),
]

FIGURES = ["failures", "reset_unknowns"]

RUN_ERROR = re.compile(r"^(error|vvp error|fatal)\b|\$fatal|\$error", re.IGNORECASE)
SITES_LINE = re.compile(r"^ctrl(?:_reset)?_tb: SITES (\S+),")


def read_sizes(arguments):
    """The sizes to run, every size in SITES or the one size that '--sites N' names."""
    if not arguments:
        return list(SITES)
    if len(arguments) == 1 and arguments[0].startswith("--sites="):
        arguments = arguments[0].split("=", 1)
    if len(arguments) != 2 or arguments[0] != "--sites":
        raise measure.MeasureError(f"unreadable arguments '{' '.join(arguments)}', expected none or '--sites N'")
    if not re.fullmatch(r"\d+", arguments[1]) or int(arguments[1]) not in SITES:
        raise measure.MeasureError(f"--sites {arguments[1]}: the sizes are {' and '.join(map(str, SITES))}")
    return [int(arguments[1])]


def sum_counts(runs):
    """Each figure summed over the testbench runs, every figure reported by one run at least."""
    totals = {}
    for counts in runs:
        for figure, count in counts.items():
            if figure not in FIGURES:
                raise measure.MeasureError(f"a run reports '{figure}', which is not a figure of this bench")
            totals[figure] = totals.get(figure, 0) + count
    missing = [figure for figure in FIGURES if figure not in totals]
    if missing:
        raise measure.MeasureError(f"no run reports {', '.join(missing)}")
    return {figure: totals[figure] for figure in FIGURES}


def read_count(text, name):
    """The one count that a testbench prints as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise measure.MeasureError(f"the output has {len(values)} '{name} = N' lines, expected exactly one")
    if not re.fullmatch(r"\d+", values[0]):
        raise measure.MeasureError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def read_sites(text):
    """The number of sites that a testbench reports in its header line."""
    values = [match.group(1) for match in map(SITES_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise measure.MeasureError(f"the output has {len(values)} 'SITES N' header lines, expected exactly one")
    if not re.fullmatch(r"\d+", values[0]):
        raise measure.MeasureError(f"'SITES {values[0]}' is not a count")
    return int(values[0])


def read_defaults(text, names):
    """The default values of the named 'parameter int' declarations in a module's source."""
    defaults = {}
    for name in names:
        pattern = re.compile(rf"^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*([^,\s)]*)", re.MULTILINE)
        values = pattern.findall(text)
        if len(values) != 1:
            raise measure.MeasureError(f"the RTL declares 'parameter int {name}' {len(values)} times, expected once")
        if not re.fullmatch(r"\d+", values[0]):
            raise measure.MeasureError(f"the RTL's default {name} = {values[0]} is not a whole number")
        defaults[name] = int(values[0])
    return defaults


def run_errors(text):
    """The lines of a vvp run that report an error."""
    return [line for line in text.splitlines() if RUN_ERROR.search(line.strip())]


def run_bench(folder, top, sources, figures, sites, settings):
    # compile the testbench with the RTL from this tree
    name = f"{top}_sites{sites}"
    image = os.path.join(folder, f"{name}.vvp")
    files = [os.path.join(ROOT, path) for path in sources + RTL]
    options = []
    for key, value in {"SITES": sites, **settings}.items():
        options += ["-P", f"{top}.{key}={value}"]
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + options + files
    shown = ", ".join(f"{key} {value}" for key, value in settings.items())
    print(f"ctrl: compiling {top} with SITES {sites}" + (f", {shown}" if shown else ""), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}_compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines():
            print(f"ctrl: iverilog: {line}")
        raise measure.MeasureError(f"iverilog failed on {top} with SITES {sites} (exit {result.returncode})")

    # run it, passing its progress lines on as they come
    print(f"ctrl: running {top} with SITES {sites}", flush=True)
    started = time.monotonic()
    lines = []
    with subprocess.Popen(["vvp", "-n", image], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=folder) as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(("ctrl_tb:", "ctrl_reset_tb:")):
                print(line, end="", flush=True)
    text = "".join(lines)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(text)
    errors = run_errors(text)
    for line in errors:
        print(f"ctrl: vvp: {line}")
    if process.returncode != 0 or errors:
        raise measure.MeasureError(f"vvp failed on {top} with SITES {sites} (exit {process.returncode})")
    print(f"ctrl: {top} with SITES {sites} ran in {time.monotonic() - started:.1f} s", flush=True)

    # refuse a run at another size than asked for
    reported = read_sites(text)
    if reported != sites:
        raise measure.MeasureError(f"{top} reports SITES {reported}, it was compiled with SITES {sites}")
    return {figure: read_count(text, figure) for figure in figures}


def main():
    sizes = read_sizes(sys.argv[1:])
    folder = measure.run_folder()
    print(f"ctrl: SITES {' and '.join(map(str, sizes))}", flush=True)

    # the RTL's own defaults for the testbench's product pair
    with open(os.path.join(ROOT, RTL[0])) as source:
        defaults = read_defaults(source.read(), ["WAIT", "RECORD"])
    print(f"ctrl: RTL defaults WAIT {defaults['WAIT']}, RECORD {defaults['RECORD']}", flush=True)

    # sum each figure over the testbenches and sizes
    runs = []
    for sites in sizes:
        for top, sources, figures, taken in BENCHES:
            settings = {key: defaults[name] for key, name in taken.items()}
            counts = run_bench(folder, top, sources, figures, sites, settings)
            shown = ", ".join(f"{figure} {count}" for figure, count in counts.items())
            print(f"ctrl: {top} with SITES {sites}: {shown}", flush=True)
            runs.append(counts)
    for figure, count in sum_counts(runs).items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    measure.report(main)
