"""Channel noise model against transistor .noise, and overload recovery"""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from model import blocks, ngspice, noise, recovery
from model.errors import ModelError, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
SWEEP = "dec 20 0.01 10k"
STEP = 0.3
TOLERANCES = (1e-2, 1e-3)
GATE_SWEEP = (-0.4, 0.4, 0.001)
MOS_PARAMETERS = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
SELECTED = 3

LNA_ROLES = {
    "mirror_diode": r"xmd\d+", "mirror_out": r"xmo\d+", "resistor_diode": "xrsd", "resistor_out": "xrso",
    "second_stage": r"xa\d+", "second_load": r"xl\d+", "pseudo_n": r"xrn\d+|xsn", "pseudo_p": r"xrp\d+|xsp",
}
LNA_INJECTIONS = {
    "gate": "vgate_selected", "reference_gate": "vgate_reference", "pair_p": "ipair_p", "pair_n": "ipair_n",
    "mirror_diode": "imirror_diode", "mirror_out": "imirror_out", "resistor_diode": "iresistor_diode",
    "resistor_out": "iresistor_out", "second": "isecond", "pseudo_n": "ipseudo_n", "pseudo_p": "ipseudo_p",
}


@dataclass(frozen=True)
class Top:
    name: str           # top cell, in cells/NAME.spice
    mux: str            # the cell in the core's place: the gates onto mo and mr and the LNA's input pair
    instance: str       # its instance in the LNA deck and the top
    sites: int
    decks: dict         # LNA and whole-channel decks in model/decks


TOPS = {
    "apus_mux": Top("apus_mux", "core", "xcore", 8, {"lna": "lna.sp", "channel": "channel.sp"}),
    "apus_col64": Top("apus_col64", "column", "xcol", 64, {"lna": "col_lna.sp", "channel": "col_channel.sp"}),
}


def top_of(arguments):
    """The top named by --top, the channel's without it."""
    if not arguments:
        return TOPS["apus_mux"]
    if len(arguments) != 2 or arguments[0] != "--top":
        raise ModelError(f"usage: python3 -m model.characterise [--top {'|'.join(TOPS)}], not {' '.join(arguments)}")
    if arguments[1] not in TOPS:
        raise ModelError(f"no top named {arguments[1]}, only {', '.join(TOPS)}")
    return TOPS[arguments[1]]


# deck text

def fill(template, values):
    """A deck template with every {{name}} replaced; a name without a value is an error."""
    missing = sorted(set(PLACEHOLDER.findall(template)) - set(values))
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def run_deck(folder, deck, values, label="model"):
    """Fill a deck from model/decks, run ngspice on it in a folder and check its log."""
    with open(os.path.join(DECKS, deck)) as handle:
        text = fill(handle.read(), values)
    path = os.path.abspath(os.path.join(folder, "model_" + deck))
    with open(path, "w") as handle:
        handle.write(text)
    log_path = path[:-3] + ".log"
    print(f"{label}: running ngspice on {os.path.basename(path)}")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        errors = ngspice.failures(handle.read())
    for line in errors:
        print(f"{label}: ngspice: {line}")
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed (exit {result.returncode}), see {log_path}")


def op_lines(quantities, path):
    """Control lines that store each (name, expression) and print them all to a file."""
    lines = [f"let {name} = {expression}" for name, expression in quantities]
    names = [name for name, _ in quantities]
    for start in range(0, len(names), 8):
        arrow = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(names[start:start + 8])} {arrow} {path}")
    return "\n".join(lines)


def injection_lines(sources, output, probes, stem):
    """Control lines that drive each injection source alone and write the responses at the output and probes."""
    lines = []
    for source in sources:
        lines += [f"alter {source} ac = 1", f"ac {SWEEP}"]
        written = []
        for name, node in [("z", output)] + probes:
            lines += [f"let {name}_re = real({node})", f"let {name}_im = imag({node})"]
            written += [f"{name}_re", f"{name}_im"]
        lines += [f"wrdata {stem}_{source}.dat {' '.join(written)}", f"alter {source} ac = 0", ""]
    return "\n".join(lines)


def instance_line(name, nodes, element):
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items())
    return f"{name} {' '.join(nodes)} {element.model} {parameters}".rstrip()


def same_grid(first, second):
    return first.shape == second.shape and bool(np.all(np.abs(first / second - 1) < 1e-9))


class Bench:
    def __init__(self, top):
        self.setup = top
        self.folder = measure.run_folder()
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.cells_path = os.environ.get("SIGNOFF_NETLIST", "")
        for variable, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.cells_path)):
            if not os.path.isfile(path):
                raise ModelError(f"{variable} is not set to a file")
        try:
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise ModelError("SIGNOFF_TEMP is not set to a temperature") from None

        # take the leaf cells from signoff's netlist and the top cell from the project
        with open(self.cells_path) as handle:
            self.cells = ngspice.parse_subcircuits(handle.read())
        for name in ("site", top.mux, "lna", "lpf", "bias"):
            if name not in self.cells:
                raise ModelError(f"the netlist in SIGNOFF_NETLIST has no subcircuit {name}")
        with open(os.path.join(ROOT, "cells", f"{top.name}.spice")) as handle:
            tops = ngspice.parse_subcircuits(handle.read())
        if top.name not in tops:
            raise ModelError(f"cells/{top.name}.spice has no subcircuit {top.name}")
        self.top = tops[top.name]

        # give every run of this bench one thread
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def file(self, name):
        return os.path.join(self.folder, name)

    def run(self, deck, values):
        """Fill a deck from model/decks, run it in the run folder and check its log."""
        run_deck(self.folder, deck, dict(values, header=self.header, cells=self.cells_path, root=ROOT))

    def wire_load(self, node, name):
        """The top cell's wire capacitors and junction diodes from a node to VSS, on a node of the block deck."""
        lines = []
        for element in self.top.elements:
            if set(element.nodes) != {node, "vss"}:
                continue
            if element.name.startswith("c"):
                lines.append(f"{element.name}_{name} {name} VSS {element.model}")
            elif blocks.is_kit_device(element, "diode"):
                nodes = ["VSS" if each == "vss" else name for each in element.nodes]
                lines.append(instance_line(f"{element.name}_{name}", nodes, element))
        return lines

    def next_stage(self, node, top_node):
        """C1 of the LNA from a site output to VSS, with the top cell's wire load on that output.

        The selected gate leads into C1, whose far side is the LNA's virtual ground.
        """
        first = blocks.capacitors_between(self.cells["lna"], "gn", "mo")
        if not first:
            raise ModelError("lna has no C1 between gn and mo")
        lines = [instance_line(f"xload_{node}_{n}", (node, "VSS"), element) for n, element in enumerate(first)]
        return "\n".join(lines + self.wire_load(top_node, node))

    def noise_table(self, name):
        scale, table = ngspice.read_table(self.file(name))
        return table[scale], table, blocks.check_totals(table)

    def response(self, name):
        scale, table = ngspice.read_table(self.file(name))
        return table[scale], table


def vectors_of(path, elements):
    return [vector for element in elements for vector in blocks.noise_vectors(f"{path}.{element.name}", element)]


# sites

def site_stage(bench):
    site = bench.cells["site"]
    follower, reset = site.element("xf"), site.element("xreset")
    sources = blocks.matching(site, r"xs\d+")
    enable = site.element("xen")
    pseudo = blocks.matching(site, r"xr\d+")
    references = blocks.capacitors_between(bench.top, "gref", "bath")
    if not references:
        raise ModelError(f"{bench.top.name} has no reference capacitor between gref and bath")

    # device parameters of both sites and the reference capacitance
    paths = {"selected": "xactive", "reference": "xreference"}
    quantities = []
    for label, path in paths.items():
        for role, element in [("follower", follower)] + [(source.name, source) for source in sources]:
            for parameter in MOS_PARAMETERS:
                quantities.append((f"{label}_{role}_{parameter}",
                                   blocks.mos_parameter(f"{path}.{element.name}", element, parameter)))
    quantities += [(f"cref_{n}", blocks.capacitance_parameter(f"xref_{element.name}"))
                   for n, element in enumerate(references)]
    quantities += [("v_osel", "v(osel)"), ("v_oref", "v(oref)")]

    injections = ["igate_sel", "iout_sel", "igate_ref", "iout_ref"]
    bench.run("site.sp", {
        "active_load": bench.next_stage("osel", f"o{SELECTED}"),
        "reference_load": bench.next_stage("oref", "oref"),
        "reference_capacitors": "\n".join(instance_line(f"xref_{element.name}", ("gref", "bath"), element)
                                          for element in references),
        "op_values": op_lines(quantities, "site_op.txt"),
        "injections": injection_lines(injections, "v(osel) - v(oref)",
                                      [("gsel", "v(gsel)"), ("gref", "v(gref)")], "site"),
    })
    values = ngspice.read_values(bench.file("site_op.txt"))
    frequency, table, totals = bench.noise_table("site_noise.dat")

    # take a device's current noise as its part of the output noise over the transimpedance from a test
    # current across its own terminals, which leaves the referral to the model
    def density(path, elements, injection):
        scale, response = bench.response(f"site_{injection}.dat")
        power = blocks.power_of(table, vectors_of(path, elements))
        return noise.fit_density(frequency, blocks.current_density(frequency, power, scale,
                                                                   blocks.magnitude(response, "z")))

    couplings = {
        "selected": noise.electrode(),
        "reference": noise.Coupling(1e3, sum(values[f"cref_{n}"] for n in range(len(references)))),
    }
    sites = {}
    for label, gate_node, gate, out in (("selected", "gsel", "igate_sel", "iout_sel"),
                                        ("reference", "gref", "igate_ref", "iout_ref")):
        def parameter(role, name):
            return values[f"{label}_{role}_{name}"]

        gm = parameter("follower", "gm")
        # The enable switch cascodes the switched part, so summing the parts' gds overstates the source's.
        conductance = parameter("follower", "gds") + sum(parameter(source.name, "gds") for source in sources)
        bootstrapped = (-parameter("follower", "cgs") - parameter("follower", "cgb")
                        + parameter("follower", "cgso") + parameter("follower", "cgbo"))

        # take the gate's own admittance as the injected current less what the coupling carries
        scale, response = bench.response(f"site_{gate}.dat")
        admittance = 1 / blocks.complex_of(response, gate_node) - couplings[label].admittance(scale)
        capacitance = blocks.median_between(scale, admittance.imag / (2 * math.pi * scale), 10, 1000)
        leak = float(admittance.real[0])
        grounded = capacitance - bootstrapped * (1 - gm / (gm + conductance))
        if grounded < 0 or leak < 0:
            raise ModelError(f"{label} site: {capacitance * 1e15:.1f} fF and {leak:.3g} S at the gate do not "
                             f"fit a bootstrapped {bootstrapped * 1e15:.1f} fF")
        sites[label] = noise.Site(
            gm=gm, conductance=conductance, bootstrapped=bootstrapped, grounded=grounded, leak=leak,
            follower=density(paths[label], [follower], out),
            source=density(paths[label], sources + [enable], out),
            pseudo=density(paths[label], pseudo, gate),
            reset=density(paths[label], [reset], gate))
        print(f"model: {label} site: gm {gm * 1e6:.2f} uS, g_out {conductance * 1e9:.1f} nS, "
              f"gate {capacitance * 1e15:.1f} fF (bootstrapped {bootstrapped * 1e15:.1f} fF, "
              f"grounded {grounded * 1e15:.1f} fF), {leak * 1e12:.3g} pS to ground")

        # report the gate currents, and say so when the PDK gives the off switch no noise at all
        pseudo_current, reset_current = (math.sqrt(current.at(10.0))
                                         for current in (sites[label].pseudo, sites[label].reset))
        print(f"model: {label} site: current noise into the gate at 10 Hz, pseudo-resistor "
              f"{pseudo_current:.3g} A/rtHz, reset switch {reset_current:.3g} A/rtHz")
        if reset_current == 0:
            print(f"model: {label} site: ngspice gives the off reset switch {reset.model} no noise at all, "
                  f"so the model carries it at zero")
    print(f"model: reference capacitor {couplings['reference'].capacitance * 1e12:.3f} pF, electrode "
          f"{couplings['selected'].capacitance * 1e12:.3f} pF behind {couplings['selected'].resistance / 1e3:g} kOhm")

    # check the interface transfer against the site block's own
    scale, response = bench.response("site_source.dat")
    block = np.abs(blocks.complex_of(response, "gate"))
    model = np.abs(noise.interface_transfer(scale, couplings["selected"], sites["selected"]))
    inside = scale >= 1
    error = float(np.max(np.abs(model[inside] / block[inside] - 1)))
    print(f"model: interface transfer {model[inside][0]:.4f} at 1 Hz, within {error * 100:.2f} % of the "
          f"site block's from 1 Hz up")
    if error > 0.02:
        raise ModelError("the interface transfer disagrees with the site block by more than 2 %")

    # keep the bias noise on vb, which the two sites do not cancel exactly
    bias_power, _ = blocks.power_under(totals, "xbias")
    level = 0.5 * (values["v_osel"] + values["v_oref"])
    return sites, couplings, frequency, bias_power, level


def gate_iv(bench):
    low, high, step = GATE_SWEEP
    bench.run("gate_iv.sp", {"active_load": bench.next_stage("osel", f"o{SELECTED}"),
                             "low": low, "high": high, "step": step})
    scale, table = ngspice.read_table(bench.file("gate_iv.dat"))
    if "current" not in table:
        raise ModelError("gate_iv.dat has no current column")
    return table[scale], table["current"]


# LNA and filter

def other_sites(top, others, resistance):
    """The unselected sites' outputs in the LNA deck.

    The channel's are sources at the selected site's level behind its output resistance. The column's are
    disabled sites on their trickle, gates at their rest on VSS, so that the off gates on mo sit at the
    disabled level as in the column.
    """
    if top.name == "apus_mux":
        return [f"r{n} level o{n} {resistance:.6g} noisy=0" for n in others]
    return [f"xs{n} VSS o{n} vb VSS VSS VDD VSS site" for n in others]


def lna_stage(bench, site_level, site_resistance):
    top = bench.setup
    lna, core = bench.cells["lna"], bench.cells[top.mux]
    roles = {role: blocks.matching(lna, pattern) for role, pattern in LNA_ROLES.items()}
    pair = {"p": blocks.connected(core, "gp"), "n": blocks.connected(core, "gn")}
    gates = {"gate": blocks.between(core, f"o{SELECTED}", "mo"),
             "reference_gate": blocks.between(core, "oref", "mr")}
    inputs = blocks.capacitors_between(lna, "gn", "mo")
    feedback = blocks.capacitors_between(lna, "gn", "out")
    miller = [element for element in lna.elements
              if blocks.is_kit_device(element, "cap_") and "out" in element.nodes and element not in feedback]
    nulling = [element for element in lna.elements if blocks.is_kit_device(element, "res_") and "d1" in element.nodes]
    if not (inputs and feedback and len(miller) == 1 and len(nulling) == 1):
        raise ModelError("lna needs C1, C2, one Miller capacitor and one nulling resistor")

    # device parameters at the operating point
    quantities = []
    for side, elements in pair.items():
        for element in elements:
            quantities += [(f"pair_{side}_{element.name}_{parameter}",
                            blocks.mos_parameter(f"{top.instance}.{element.name}", element, parameter))
                           for parameter in MOS_PARAMETERS]
    for role in ("mirror_diode", "mirror_out", "second_stage"):
        for element in roles[role]:
            quantities += [(f"{role}_{element.name}_{parameter}",
                            blocks.mos_parameter(f"xlna.{element.name}", element, parameter))
                           for parameter in MOS_PARAMETERS]
    for label, element in (("resistor_diode", roles["resistor_diode"][0]), ("resistor_out", roles["resistor_out"][0]),
                           ("nulling", nulling[0])):
        quantities += [(f"{label}_{n}", expression)
                       for n, expression in enumerate(blocks.resistance_parameters(f"xlna.{element.name}"))]
    for label, elements in (("c1", inputs), ("c2", feedback), ("miller", miller)):
        quantities += [(f"{label}_{element.name}", blocks.capacitance_parameter(f"xlna.{element.name}"))
                       for element in elements]
    quantities += [("v_outl", "v(outl)")]

    others = [n for n in range(top.sites) if n != SELECTED]
    loaded = [f"o{n}" for n in range(top.sites)] + ["oref", "outl", "gp", "gn", "d1", "d2", "ts", "vcm_lna"]
    wire = [line for node in loaded for line in bench.wire_load(node, node)]
    bench.run(top.decks["lna"], {
        "site_level": f"{site_level:.6g}",
        "site_resistance": f"{site_resistance:.6g}",
        "other_sites": "\n".join(other_sites(top, others, site_resistance)),
        "wire_loads": "\n".join(wire),
        "unselected": "\n".join(f"rsel{n} sel{n} 0 1k" for n in others),
        "outputs": " ".join(f"o{n}" for n in range(top.sites)),
        "selects": " ".join(f"sel{n}" for n in range(top.sites)),
        "op_values": op_lines(quantities, "lna_op.txt"),
        "injections": injection_lines(LNA_INJECTIONS.values(), "v(outl)", [("gp", "v(gp)")], "lna"),
    })
    values = ngspice.read_values(bench.file("lna_op.txt"))
    frequency, table, totals = bench.noise_table("lna_noise.dat")

    def summed(prefix, name, elements):
        return sum(values[f"{prefix}_{element.name}_{name}"] for element in elements)

    def density(elements, path, role):
        scale, response = bench.response(f"lna_{LNA_INJECTIONS[role]}.dat")
        power = blocks.power_of(table, vectors_of(path, elements))
        return noise.fit_density(frequency, blocks.current_density(frequency, power, scale,
                                                                   blocks.magnitude(response, "z")))

    # gain from mo, its corners, and the selected gate's on-resistance
    ac_frequency, selected = bench.response("lna_selected.dat")
    gain = np.abs(blocks.complex_of(selected, "out") / blocks.complex_of(selected, "mo"))
    low_corner, high_corner = blocks.corners(ac_frequency, gain)
    mid_gain = float(blocks.at_frequency(ac_frequency, gain, 1e3))
    resistance = blocks.complex_of(selected, "gate") / blocks.complex_of(selected, "current")
    gate_resistance = float(blocks.at_frequency(ac_frequency, resistance.real, 1e3))

    # capacitances and conductances around the pair
    c1 = sum(values[f"c1_{element.name}"] for element in inputs)
    c2 = sum(values[f"c2_{element.name}"] for element in feedback)
    gate_capacitance = sum(values[f"pair_n_{element.name}_{name}"] for element in pair["n"]
                           for name in ("cgg", "cgso", "cgdo", "cgbo"))
    gate_capacitance += sum(blocks.spice_value(element.model) for element in lna.elements + bench.top.elements
                            if element.name.startswith("c") and set(element.nodes) == {"gn", "vss"})
    scale, response = bench.response(f"lna_{LNA_INJECTIONS['pseudo_p']}.dat")
    leak_p = float((1 / blocks.complex_of(response, "gp")).real[0])

    # mirror with its degeneration, first stage output and second stage
    mirror_gm = sum(summed(role, name, roles[role]) for role in ("mirror_diode", "mirror_out")
                    for name in ("gm", "gmbs")) / 2
    degeneration = sum(values[f"{role}_{n}"] for role in ("resistor_diode", "resistor_out") for n in (0, 1)) / 2
    first_conductance = (summed("pair_p", "gds", pair["p"])
                         + summed("mirror_out", "gds", roles["mirror_out"]) / (1 + mirror_gm * degeneration))
    first_capacitance = sum(summed("second_stage", name, roles["second_stage"]) for name in ("cgg", "cgso", "cgdo"))

    parameters = noise.Lna(
        input_capacitance=c1, feedback_capacitance=c2, gate_capacitance=gate_capacitance,
        leak_n=2 * math.pi * low_corner * c2, leak_p=max(leak_p, 0.0),
        pair_gm=(summed("pair_p", "gm", pair["p"]) + summed("pair_n", "gm", pair["n"])) / 2,
        pair_p=density(pair["p"], top.instance, "pair_p"), pair_n=density(pair["n"], top.instance, "pair_n"),
        mirror_gm=mirror_gm, degeneration=degeneration,
        mirror_diode=density(roles["mirror_diode"], "xlna", "mirror_diode"),
        mirror_out=density(roles["mirror_out"], "xlna", "mirror_out"),
        resistor_diode=density(roles["resistor_diode"], "xlna", "resistor_diode"),
        resistor_out=density(roles["resistor_out"], "xlna", "resistor_out"),
        first_conductance=first_conductance, first_capacitance=first_capacitance,
        miller_capacitance=values[f"miller_{miller[0].name}"],
        nulling_resistance=values["nulling_0"] + values["nulling_1"],
        second_gm=summed("second_stage", "gm", roles["second_stage"]),
        second=density(roles["second_stage"] + roles["second_load"], "xlna", "second"),
        pseudo_n=density(roles["pseudo_n"], "xlna", "pseudo_n"),
        pseudo_p=density(roles["pseudo_p"], "xlna", "pseudo_p"),
        gain=mid_gain, low_corner=low_corner, high_corner=high_corner)
    gate_noise = {name: density(elements, top.instance, name) for name, elements in gates.items()}

    unit = noise.thermal(bench.temperature, 1.0)
    print(f"model: lna: C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e15:.1f} fF, a side's gate {gate_capacitance * 1e15:.1f} fF, "
          f"gain {mid_gain:.2f} (C1/C2 {c1 / c2:.2f}), -3 dB at {low_corner:.3g} Hz and {high_corner / 1e3:.1f} kHz")
    print(f"model: lna: pair gm {parameters.pair_gm * 1e6:.2f} uS a side, mirror gm + gmb {mirror_gm * 1e6:.2f} uS "
          f"over {degeneration / 1e3:.1f} kOhm, second stage gm {parameters.second_gm * 1e6:.2f} uS")
    print(f"model: gates: selected on-resistance {gate_resistance:.1f} Ohm, noise as 4kT times "
          f"{gate_noise['gate'].white / unit:.1f} Ohm selected and {gate_noise['reference_gate'].white / unit:.1f} Ohm "
          f"reference")

    # refer the rest of the LNA (its tail above all) and the bias to mo by the measured gain
    assigned = {f"xlna.{element.name}" for elements in roles.values() for element in elements}
    to_mo = blocks.on_grid(ac_frequency, gain, frequency) ** 2
    rest = [name for name in totals if blocks.instance_path(name).startswith("xlna.")
            and not any(blocks.instance_path(name).startswith(path + ".") for path in assigned)]
    tail = sum(totals[name] ** 2 for name in rest) if rest else np.zeros_like(frequency)
    bias_power, _ = blocks.power_under(totals, "xbias")

    scale, response = bench.response(f"lna_{LNA_INJECTIONS['second']}.dat")
    output_resistance = float(blocks.at_frequency(scale, blocks.magnitude(response, "z"), 1e3))
    return {
        "lna": parameters, "gates": gate_noise, "frequency": frequency, "tail": tail / to_mo,
        "bias": bias_power / to_mo, "gain": (ac_frequency, gain), "output_level": values["v_outl"],
        "output_resistance": output_resistance,
    }


def lpf_stage(bench, level, resistance, lna_gain):
    bench.run("lpf.sp", {"lna_level": f"{level:.6g}", "lna_resistance": f"{resistance:.6g}"})
    frequency, _, totals = bench.noise_table("lpf_noise.dat")
    scale, response = bench.response("lpf_transfer.dat")
    magnitude = blocks.magnitude(response, "gain")
    print(f"model: lpf: -3 dB at {blocks.upper_corner(scale, magnitude) / 1e3:.2f} kHz from its input, "
          f"driven through {resistance:.0f} Ohm")

    # refer the filter to its input, and its share of the bias on to mo
    to_input = blocks.on_grid(scale, magnitude, frequency) ** 2
    to_mo = to_input * blocks.on_grid(*lna_gain, frequency) ** 2
    filter_power, _ = blocks.power_under(totals, "xlpf")
    bias_power, _ = blocks.power_under(totals, "xbias")
    return frequency, filter_power / to_input, bias_power / to_mo


# transistor reference

def channel_stage(bench):
    bench.run(bench.setup.decks["channel"], {})
    frequency, (at_output,) = measure.read_columns(bench.file("channel_noise.dat"), 1)
    grid, (electrode_output,) = measure.read_columns(bench.file("channel_electrode.dat"), 1)
    if not same_grid(grid, frequency):
        raise ModelError("the two channel noise sweeps are on different grids")
    scale, (gate_to_out, source_to_out) = measure.read_columns(bench.file("channel_transfer.dat"), 2)
    at_gate = at_output / measure.resample_log(scale, gate_to_out, frequency)
    at_source = electrode_output / measure.resample_log(scale, source_to_out, frequency)
    return frequency, at_gate, at_source


def write_density(path, frequency, densities, electrolyte, transistor):
    names = list(densities)
    total = sum(densities.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        columns = ["model_total"] + [re.sub(r"\W+", "_", name) for name in names] + ["electrolyte", "transistor_total"]
        writer.writerow(["frequency_hz"] + [f"{column}_nv_rthz" for column in columns])
        for k, value in enumerate(frequency):
            densities_nv = [total[k]] + [densities[name][k] for name in names] + [electrolyte[k]]
            writer.writerow([f"{value:.6g}"] + [f"{math.sqrt(power) * 1e9:.6g}" for power in densities_nv]
                            + [f"{transistor[k] * 1e9:.6g}"])


def main():
    top = top_of(sys.argv[1:])
    bench = Bench(top)
    if top.name != "apus_mux":
        print(f"model: top {top.name}, {top.sites} sites through {top.mux}")
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {bench.temperature:g} C, "
          f"cells from {bench.cells_path}")

    # blocks
    sites, couplings, frequency, site_bias, site_level = site_stage(bench)
    voltage, current = gate_iv(bench)
    site_resistance = float(noise.output_to_gate(np.array([1e3]), couplings["selected"], sites["selected"])[0]
                            * noise.follower_gain(sites["selected"]))
    lna = lna_stage(bench, site_level, site_resistance)
    lpf_frequency, lpf_power, lpf_bias = lpf_stage(bench, lna["output_level"], lna["output_resistance"], lna["gain"])
    if not (same_grid(lna["frequency"], frequency) and same_grid(lpf_frequency, frequency)):
        raise ModelError("the block noise sweeps are on different grids")

    # model, with the lumped densities fitted so that it can be evaluated at any frequency
    channel = noise.Channel(
        temperature=bench.temperature, electrode=couplings["selected"], reference_coupling=couplings["reference"],
        site=sites["selected"], reference=sites["reference"],
        gate=lna["gates"]["gate"], reference_gate=lna["gates"]["reference_gate"], lna=lna["lna"],
        lpf=noise.fit_density(frequency, lpf_power), tail=noise.fit_density(frequency, lna["tail"]),
        bias=noise.fit_density(frequency, site_bias + lna["bias"] + lpf_bias))

    # transistors, and the model on their grid
    grid, transistor, transistor_electrode = channel_stage(bench)
    densities = noise.sources(grid, channel)
    rows, totals = noise.shares(grid, densities)
    for line in noise.share_lines(rows, totals):
        print(f"model: {line}")
    electrolyte = noise.electrolyte(grid, channel)
    electrolyte_rms = {band: noise.band_rms(grid, electrolyte, band) for band in noise.BANDS}
    print(f"model: electrolyte's 4kTR_E at the gate, not in the total: {electrolyte_rms['eap'] * 1e6:.3f} uV from "
          f"300 Hz to 5 kHz, {electrolyte_rms['lfp'] * 1e6:.3f} uV from 1 to 300 Hz")
    measured = {band: noise.band_rms(grid, transistor ** 2, band) for band in noise.BANDS}
    model_electrode = noise.band_rms(grid, noise.at_electrode(grid, channel, sum(densities.values())), "eap")
    transistor_electrode_rms = noise.band_rms(grid, transistor_electrode ** 2, "eap")

    path = bench.file("model_density.csv")
    write_density(path, grid, densities, electrolyte, transistor)
    print(f"model: wrote the gate-referred densities in nV/rtHz, model by source and transistors, to {path}")

    # overload recovery through the gate's I-V
    gate = sites["selected"].grounded + sites["selected"].bootstrapped * (1 - noise.follower_gain(sites["selected"]))
    rest, times, _, _ = recovery.recovery(voltage, current, couplings["selected"].capacitance, gate, STEP, TOLERANCES)
    print(f"model: a {STEP:g} V electrode step moves the gate by "
          f"{recovery.gate_jump(STEP, couplings['selected'].capacitance, gate) * 1e3:.1f} mV from its rest at "
          f"{rest * 1e3:.3f} mV. Its I-V includes ngspice's gmin, which sets most of the conductance below ff_hot.")

    print(f"noise_err_db = {20 * math.log10(totals['eap'] / measured['eap']):.4f}")
    print(f"noise_err_lfp_db = {20 * math.log10(totals['lfp'] / measured['lfp']):.4f}")
    print(f"model_eap_uv = {totals['eap'] * 1e6:.4f}")
    print(f"model_lfp_uv = {totals['lfp'] * 1e6:.4f}")
    print(f"transistor_eap_uv = {measured['eap'] * 1e6:.4f}")
    print(f"transistor_lfp_uv = {measured['lfp'] * 1e6:.4f}")
    print(f"model_eap_electrode_uv = {model_electrode * 1e6:.4f}")
    print(f"transistor_eap_electrode_uv = {transistor_electrode_rms * 1e6:.4f}")
    print(f"electrolyte_eap_uv = {electrolyte_rms['eap'] * 1e6:.4f}")
    print(f"recovery_10mv_s = {times[1e-2]:.4g}")
    print(f"recovery_1mv_s = {times[1e-3]:.4g}")


if __name__ == "__main__":
    measure.report(main)
