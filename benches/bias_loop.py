"""Bias follower loop margins."""

import math
import os
import re

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bias_loop.sp")
GATE = "xc1g"
OP_TOLERANCE = 10e-6
LEAST_LOOP_GAIN_DB = 20.0


def follower_input(body):
    """The index and the tokens of the one device of a bias body with its drain on y and its gate on x:
    xc1 in the schematic, a numbered device in an extracted netlist, which keeps no names."""
    hits = [n for n, line in enumerate(body[1:], 1)
            if len(line.split()) >= 6 and [token.lower() for token in line.split()[1:3]] == ["y", "x"]]
    return measure.only_line(body, hits, "xc1 (drain on y, gate on x)")


def probed_copy(netlist):
    """The bias subcircuit of a netlist, renamed bias_probed, with the gate of xc1 moved from x to xc1g."""
    body = measure.subcircuit(netlist, "bias")

    # find xc1 by its drain and gate, and check that the new name is free
    hit, tokens = follower_input(body)
    if any(GATE in (t.lower() for t in line.split()) for line in body):
        raise measure.MeasureError(f"the bias subcircuit already uses the name {GATE}")

    # rename the copy and move the gate
    tokens[2] = GATE
    body[hit] = " ".join(tokens)
    header = body[0].split()
    header[1] = "bias_probed"
    body[0] = " ".join(header)
    return "\n".join(body) + "\n"


VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Every 'name = value' line of an ngspice 'print all' file, as a dictionary."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = VALUE.match(line)
            if not match:
                raise measure.MeasureError(f"{path}: unreadable line '{line.rstrip()}'")
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: '{match.group(2)}' is not a number") from None
    return values


def operating_point_shift(values):
    """The bias node of the probed copy (xprobed) furthest from its unprobed twin (xplain), and the distance.

    The probe's gate node xc1g is compared with x of the unprobed copy, where that gate sits. The loads
    (xload) are left out, because their TOhm pseudo-resistor nodes differ by about a microvolt.
    """
    shifts = {}
    for name, value in values.items():
        parts = name.split(".")
        if "xprobed" not in parts or "xload" in parts:
            continue
        twin_parts = ["xplain" if part == "xprobed" else part for part in parts]
        if twin_parts[-1] == GATE:
            twin_parts[-1] = "x"
        twin = ".".join(twin_parts)
        if twin not in values:
            raise measure.MeasureError(f"{name} has no twin {twin} in the unprobed copy")
        shifts[name] = abs(value - values[twin])

    # check that every node of the unprobed copy was compared
    plain = sum(1 for name in values if "xplain" in name.split(".") and "xload" not in name.split("."))
    if plain == 0 or len(shifts) != plain + 1:
        raise measure.MeasureError(f"{len(shifts)} probed nodes against {plain} unprobed ones, expected one more")
    return measure.worst(shifts)


def main():
    folder = measure.run_folder()
    header, netlist = measure.signoff_inputs()

    # add the probed copy to the cells, keeping bias itself for the unprobed twin
    with open(netlist) as handle:
        cells = handle.read()
    probed = probed_copy(cells)
    cells_path = os.path.join(folder, "bias_probed.spice")
    with open(cells_path, "w") as handle:
        handle.write(cells.rstrip("\n") + "\n" + probed)
    print(f"bias_loop: wrote bias_probed, xc1 gate on {GATE}, to {cells_path}")

    measure.run_bench_deck(DECK, folder, header, cells_path, "bias_loop")

    # check that the probe leaves the operating point alone
    node, shift = operating_point_shift(read_operating_point(os.path.join(folder, "bias_loop_op.txt")))
    print(f"bias_loop: probed and unprobed bias agree within {shift * 1e6:.2g} uV (worst at {node})")
    if shift > OP_TOLERANCE:
        raise measure.MeasureError(f"the probe moves {node} by {shift * 1e3:.3f} mV")

    # compute the loop gain and its margins
    frequency, (v_re, v_im, r_re, r_im, i_re, i_im) = measure.read_columns(os.path.join(folder, "bias_loop.dat"), 6)
    loop_gain = measure.tian_loop_gain(v_re + 1j * v_im, r_re + 1j * r_im, i_re + 1j * i_im)
    low_db = 20 * math.log10(abs(loop_gain[0]))
    print(f"bias_loop: loop gain {low_db:.2f} dB at {frequency[0]:g} Hz")
    if low_db < LEAST_LOOP_GAIN_DB:
        raise measure.MeasureError(f"a loop gain of {low_db:.2f} dB at {frequency[0]:g} Hz is not the follower loop")
    crossover, phase_margin, gain_margin = measure.margins(frequency, loop_gain)
    print(f"ugf_khz = {crossover / 1e3:.3f}")
    print(f"pm_deg = {phase_margin:.2f}")
    if gain_margin is None:
        print("bias_loop: the phase stays above -180 degrees in the sweep, so there is no gain margin")
    else:
        print(f"gm_db = {gain_margin:.2f}")


if __name__ == "__main__":
    measure.report(main)
