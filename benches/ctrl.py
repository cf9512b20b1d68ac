"""Select controller testbenches in Icarus."""

import os
import re
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/apus_ctrl.sv"]

# testbench, its sources besides the RTL, and the figure that it prints
BENCHES = [
    ("apus_ctrl_tb", ["tb/apus_ctrl_tb.sv", "tb/apus_ctrl_ref.sv"], "failures"),
    ("apus_ctrl_reset_tb", ["tb/apus_ctrl_reset_tb.sv"], "reset_unknowns"),
]

RUN_ERROR = re.compile(r"^(error|vvp error|fatal)\b|\$fatal|\$error", re.IGNORECASE)


def read_count(text, name):
    """The one count that a testbench prints as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise measure.MeasureError(f"the output has {len(values)} '{name} = N' lines, expected exactly one")
    if not re.fullmatch(r"\d+", values[0]):
        raise measure.MeasureError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run_errors(text):
    """The lines of a vvp run that report an error."""
    return [line for line in text.splitlines() if RUN_ERROR.search(line.strip())]


def run_bench(folder, top, sources, figure):
    # compile the testbench with the RTL from this tree
    image = os.path.join(folder, f"{top}.vvp")
    files = [os.path.join(ROOT, path) for path in sources + RTL]
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + files
    print(f"ctrl: compiling {top}")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}_compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines():
            print(f"ctrl: iverilog: {line}")
        raise measure.MeasureError(f"iverilog failed on {top} (exit {result.returncode})")

    # run it and keep its log
    print(f"ctrl: running {top}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(text)
    for line in text.splitlines():
        if line.startswith(("ctrl_tb:", "ctrl_reset_tb:")):
            print(line)
    errors = run_errors(text)
    for line in errors:
        print(f"ctrl: vvp: {line}")
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"vvp failed on {top} (exit {result.returncode})")
    return read_count(text, figure)


def main():
    folder = measure.run_folder()
    counts = {figure: run_bench(folder, top, sources, figure) for top, sources, figure in BENCHES}
    for figure, count in counts.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    measure.report(main)
