"""64-site column netlists"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SITES = 64

# Supplies lead the port lists. ngspice 45 turns a node named like a .param (vdd) into a parameter once it
# stands 99 or more nodes into a subcircuit line, which leaves the cell unpowered without an error.

# wire estimate: a 40 um site pitch and 0.1 fF/um for a routed line with its fringe
PITCH_UM = 40
WIRE_FF_PER_UM = 0.1
COLUMN_FF = round(SITES * PITCH_UM * WIRE_FF_PER_UM)


def generated(source=""):
    return f"* Written by cells/col64.py{source}; edit the script, not this file."

SLICE = re.compile(r"^x[ijtd]0[np] ")
REFERENCE = re.compile(r"^x[ijtd]r[np] ")
PAIR = re.compile(r"^x[ab]\d ")


def core_lines():
    with open(os.path.join(ROOT, "cells", "core.spice")) as handle:
        return [line.rstrip("\n") for line in handle]


def pick(lines, pattern):
    found = [line for line in lines if pattern.match(line)]
    if not found:
        raise SystemExit(f"col64: cells/core.spice has no line like {pattern.pattern}")
    return found


def slice_lines(template, site):
    """The core's slice 0 for another site: its devices and nets renumbered."""
    renamed = []
    for line in template:
        tokens = line.split()
        tokens[0] = tokens[0][:2] + str(site) + tokens[0][3:]
        tokens[1:5] = [re.sub(r"^(o|sel|selb|selp)0$", rf"\g<1>{site}", token) for token in tokens[1:5]]
        renamed.append(" ".join(tokens))
    return renamed


def column():
    lines = core_lines()
    template = pick(lines, SLICE)
    sites = " ".join(f"o{k}" for k in range(SITES))
    selects = " ".join(f"sel{k}" for k in range(SITES))
    text = ["* column", generated(" from cells/core.spice"),
            f".subckt column VDD VSS {sites} oref ox {selects} mo mr gp gn d1 d2 ts", "",
            "* site gates, the core's slice repeated: select buffers, the gate, its half-size dummies"]
    for site in range(SITES):
        text += slice_lines(template, site) + [""]

    text += ["* reference gate, always on, as in the core"] + pick(lines, REFERENCE) + [""]

    # off gates on mr
    text += [f"* {SITES - 1} off gates onto mr, each an unselected slice as mo sees it, so that mo and mr carry the",
             "* same junctions, overlaps and leakage towards VDD and VSS",
             "* Their site side is ox, a disabled dummy site's output, as each off gate on mo has a disabled site's.",
             "* On oref their wells coupled about 1.8 pF of VDD into the reference path, three times the signal",
             "* path's supply edges, which the LNA turned into a 33 mV output shift under a 1 MHz supply square."]
    for dummy in range(1, SITES):
        text += [
            f"xmt{dummy}p ox VDD mr ox sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58",
            f"xmt{dummy}n ox VSS mr VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
            f"xmd{dummy}p mr VSS mr mr sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58",
            f"xmd{dummy}n mr VDD mr VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58"]
    text += [""]

    text += ["* LNA input pair, as in the core"] + pick(lines, PAIR) + [""]
    text += [f"* wire loads: mo, mr and ox run the column, {SITES} sites at {PITCH_UM} um, {WIRE_FF_PER_UM} fF/um",
             f"cwmo mo VSS {COLUMN_FF}f", f"cwmr mr VSS {COLUMN_FF}f", f"cwox ox VSS {COLUMN_FF}f", ".ends"]
    return "\n".join(text) + "\n"


def top(probed=False):
    electrodes = " ".join(f"e{k}" for k in range(SITES))
    selects = " ".join(f"sel{k}" for k in range(SITES))
    enables = " ".join(f"en{k}" for k in range(SITES))
    sites = " ".join(f"o{k}" for k in range(SITES))
    name, probes, pair_gn, lna_gn = "apus_col64", "", "gn", "gn"
    if probed:
        name, probes, pair_gn, lna_gn = "apus_col64_probed", " gn_pair gn_lna", "gn_pair", "gn_lna"
    text = ["* apus_col64", generated(),
            f".subckt {name} VDD VSS {electrodes} bath {selects} {enables} settle gate_reset out vcm{probes}", "",
            "* recording sites"]
    text += [f"xs{k} e{k} o{k} vb en{k} gate_reset VDD VSS site" for k in range(SITES)]
    text += ["", "* blind reference site, always enabled, coupled to the bath by 2.57 pF",
             "xsr gref oref vb VDD gate_reset VDD VSS site",
             "xcref1 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2",
             "xcref2 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2", "",
             "* dummy site for the off gates on mr, its gate on VSS, disabled on its trickle",
             "xsx VSS ox vb VSS VSS VDD VSS site", "",
             "* mux and input pair",
             f"xcol VDD VSS {sites} oref ox {selects} mo mr gp {pair_gn} d1 d2 ts column", "",
             "* LNA with its deep n-well junction and wire loads, in the channel's order",
             "xddn VSS vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26 $ about 7 x 6 um",
             f"xlna mo mr gp {lna_gn} d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna",
             f"cwgn {lna_gn} VSS 20f", "cwgp gp VSS 20f", "cwd1 d1 VSS 20f", "cwd2 d2 VSS 20f", "cwts ts VSS 20f",
             "cwout outl VSS 30f", "",
             "* low-pass and bias",
             "xlpf outl out vcm settle vbf VDD VSS lpf",
             "xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias", "",
             "* wire loads between blocks",
             f"* vb and gate_reset run the column; select and enable line k runs k pitches from the column's end"]
    text += [f"cwo{k} o{k} VSS 25f" for k in range(SITES)]
    text += ["cwor oref VSS 25f", f"cwvb vb VSS {COLUMN_FF}f", f"cwgr gate_reset VSS {COLUMN_FF}f",
             "cwol outl VSS 20f"]
    for k in range(SITES):
        load = round(10 + k * PITCH_UM * WIRE_FF_PER_UM)
        text += [f"cwsel{k} sel{k} VSS {load}f", f"cwen{k} en{k} VSS {load}f"]
    text += [".ends"]
    return "\n".join(text) + "\n"


def rig(dut="apus_col64", probes=""):
    text = ["* col_rig", generated(),
            "* The column as a user connects it: an electrode model on every site, the bath through its reference",
            "* electrode, and select, enable, settle and gate_reset pins through 1 kOhm, with the output load. The",
            "* decks add the supply and the pin drivers. The electrolyte is noiseless unless rnoisy=1.",
            ".param rnoisy=0 cload=1p", "vss VSS 0 0", "", "* bath and its reference electrode",
            "rbath bath 0 1k noisy={rnoisy}", "",
            "* electrodes, each driven by its own extracellular source; sites 0 and 5 have an artefact source in",
            "* series, the scan's saturating visit on site 0 and the stepped site on site 5"]
    text += [f"vs{k} s{k} {f'a{k}' if k in (0, 5) else 'bath'} dc 0 ac 0" for k in range(SITES)]
    text += ["vsaturate a0 bath dc 0", "vartefact a5 bath dc 0", ""]
    text += [f"xe{k} s{k} e{k} electrode noisy={{rnoisy}}" for k in range(SITES)]
    text += ["", "* control pins through the controller's output impedance"]
    text += [f"rsel{k} ds{k} sel{k} 1k" for k in range(SITES)]
    text += [f"ren{k} den{k} en{k} 1k" for k in range(SITES)]
    text += ["rsettle dsettle settle 1k", "rgate_reset dgate_reset gate_reset 1k", "", "* the column and its load"]
    electrodes = " ".join(f"e{k}" for k in range(SITES))
    selects = " ".join(f"sel{k}" for k in range(SITES))
    enables = " ".join(f"en{k}" for k in range(SITES))
    text += [f"xdut VDD VSS {electrodes} bath {selects} {enables} settle gate_reset out vcm{probes} {dut}",
             "cload out 0 {cload}"]
    return "\n".join(text) + "\n"


def steady():
    text = ["* col_steady", generated(),
            "* One site selected and enabled (parameter selected) on a steady supply, every other site disabled,",
            "* settle low unless settle_on=1 and gate_reset low.",
            ".param selected=3 settle_on=0", "vdd VDD 0 dc {vdd} ac 0"]
    text += [f"vds{k} ds{k} 0 {{(selected == {k}) ? vdd : 0}}" for k in range(SITES)]
    text += [f"vden{k} den{k} 0 {{(selected == {k}) ? vdd : 0}}" for k in range(SITES)]
    text += ["vdsettle dsettle 0 {settle_on * vdd}", "vdgate_reset dgate_reset 0 0"]
    return "\n".join(text) + "\n"


def startup_pins():
    text = ["* col_startup_pins", generated(),
            "* Pins for the start-up run: site 3 selected and enabled, its pins and settle rising with the supply",
            "* ramp, every other pin low. The deck drives gate_reset."]
    text += [f"vds{k} ds{k} {'VDD' if k == 3 else 0} 0" for k in range(SITES)]
    text += [f"vden{k} den{k} {'VDD' if k == 3 else 0} 0" for k in range(SITES)]
    text += ["vdsettle dsettle VDD 0"]
    return "\n".join(text) + "\n"


def ripple_pins():
    text = ["* col_ripple_pins", generated(),
            "* Pins for the ripple run: a request of site 5 from reset as the controller drives it in select mode, with",
            "* 1 ns edges. en5 rises at the break, 0.1 us ahead of the make at 10 us, gate_reset falls 8 us and settle",
            "* 10 us after the make. Every other pin stays low."]
    for k in range(SITES):
        if k == 5:
            text += ["vds5 ds5 0 pwl(0 0 10u 0 10.001u {vdd})", "vden5 den5 0 pwl(0 0 9.9u 0 9.901u {vdd})"]
        else:
            text += [f"vds{k} ds{k} 0 0", f"vden{k} den{k} 0 0"]
    text += ["vdgate_reset dgate_reset 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)",
             "vdsettle dsettle 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)"]
    return "\n".join(text) + "\n"


def probed():
    """The top with gn split at the input pair, in its rig, for the loop bench's probe."""
    cell = top(probed=True).splitlines()[2:]
    fixture = rig("apus_col64_probed", " pair lnaside").splitlines()[2:]
    text = ["* col_probed", generated(),
            "* apus_col64 with the pair's gate gn_pair and the LNA's gn_lna brought out apart, so that a probe can",
            "* sit between them, instantiated as xdut in the column's rig. The deck adds the probe between pair and",
            "* lnaside, the supply and the pin drivers."]
    return "\n".join(text + cell + [""] + fixture) + "\n"


OUTPUTS = {
    "cells/column.spice": column,
    "cells/apus_col64.spice": top,
    "benches/col_rig.spice": rig,
    "benches/col_steady.spice": steady,
    "benches/col_startup_pins.spice": startup_pins,
    "benches/col_probed.spice": probed,
    "benches/col_ripple_pins.spice": ripple_pins,
}


def main(arguments):
    check = arguments == ["--check"]
    if arguments and not check:
        raise SystemExit("usage: python3 cells/col64.py [--check]")
    stale = []
    for path, writer in OUTPUTS.items():
        text = writer()
        full = os.path.join(ROOT, path)
        if check:
            with open(full) as handle:
                if handle.read() != text:
                    stale.append(path)
            continue
        with open(full, "w") as handle:
            handle.write(text)
        print(f"col64: wrote {path}")
    if stale:
        raise SystemExit(f"col64: out of date, run python3 cells/col64.py: {', '.join(stale)}")
    if check:
        print(f"col64: {len(OUTPUTS)} netlists match the script")


if __name__ == "__main__":
    main(sys.argv[1:])
