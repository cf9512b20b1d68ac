"""Off leakage and capacitance of the site gate's reset switch."""

import os

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "gate_leak.sp")
SWITCH = "xreset"
RETURN = "switch_return"


def switch_copies(netlist):
    """Two copies of the site subcircuit: site_probed, with the switch's source and body moved to a new last
    port, and site_bare, with the switch left out."""
    body = measure.subcircuit(netlist, "site")
    hit, tokens = measure.element_tokens(body, SWITCH)
    if len(tokens) < 6 or [t.lower() for t in tokens[1:5]] != ["g", "gate_reset", "vss", "vss"]:
        raise measure.MeasureError(f"{SWITCH} is not a switch from g to VSS driven by gate_reset: '{body[hit]}'")
    if any(RETURN in (t.lower() for t in line.split()) for line in body):
        raise measure.MeasureError(f"the site subcircuit already uses the name {RETURN}")

    # move the switch's source and body to the new port
    probed = list(body)
    probed[0] = " ".join([".subckt", "site_probed"] + body[0].split()[2:] + [RETURN])
    probed[hit] = " ".join(tokens[:3] + [RETURN, RETURN] + tokens[5:])

    # leave the switch out of the twin
    bare = [".subckt site_bare " + " ".join(body[0].split()[2:])] + body[1:hit] + body[hit + 1:]
    return "\n".join(probed) + "\n" + "\n".join(bare) + "\n"


def main():
    folder = measure.run_folder()
    header, netlist = measure.signoff_inputs()

    # add both copies to the cells
    with open(netlist) as handle:
        cells = handle.read()
    cells_path = os.path.join(folder, "site_copies.spice")
    with open(cells_path, "w") as handle:
        handle.write(cells.rstrip("\n") + "\n" + switch_copies(cells))
    print(f"gate_leak: wrote site_probed and site_bare to {cells_path}")

    # run the deck and read the currents and the added capacitance
    log = measure.run_bench_deck(DECK, folder, header, cells_path, "gate_leak")
    values = measure.figures_from_log(log, ["switch_fa", "pseudo_fa", "bare_fa", "added_ff"])
    if values["pseudo_fa"] <= 0:
        raise measure.MeasureError(f"the pseudo-resistor carries {values['pseudo_fa']:g} fA at 10 mV")
    print(f"reset_leak_fa = {values['switch_fa']:.4g}")
    print(f"pseudo_leak_fa = {values['pseudo_fa']:.4g}")
    print(f"leak_ratio = {values['switch_fa'] / values['pseudo_fa']:.4g}")
    print(f"reset_gate_ff = {values['added_ff']:.4g}")


if __name__ == "__main__":
    measure.report(main)
