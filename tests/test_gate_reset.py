import math
import os
import subprocess
import sys

import numpy as np
import pytest

import measure
from benches import gate_leak

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SITE = """\
.subckt lna gn mo VSS
xc1 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
.subckt site g o vb gate_reset VDD VSS
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2
xreset g gate_reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
cwg g VSS 10f
.ends
"""

SWITCH = "xreset g gate_reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8"


# switch_copies

def test_switch_copies_move_the_return_and_drop_the_switch():
    probed, bare = gate_leak.switch_copies(SITE).split(".ends\n")[:2]
    probed = probed.splitlines()
    bare = bare.splitlines()
    assert probed[0] == ".subckt site_probed g o vb gate_reset VDD VSS switch_return"
    assert probed[2] == "xreset g gate_reset switch_return switch_return sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8"
    assert probed[1] == SITE.splitlines()[4] and probed[3] == "cwg g VSS 10f"
    assert bare[0] == ".subckt site_bare g o vb gate_reset VDD VSS"
    assert not any(line.startswith("xreset") for line in bare) and len(bare) == 3


@pytest.mark.parametrize("netlist", [
    SITE.replace(SWITCH + "\n", ""),
    SITE.replace(SWITCH, SWITCH.replace("g gate_reset VSS", "g gate_reset mid")),
    SITE.replace(SWITCH, SWITCH.replace("xreset g", "xreset o")),
    SITE.replace("cwg g VSS", "cwg switch_return VSS"),
    SITE.replace(".subckt site ", ".subckt other "),
    "",
])
def test_switch_copies_refuse(netlist):
    with pytest.raises(measure.MeasureError):
        gate_leak.switch_copies(netlist)


# regain_post end to end

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.regain_post"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def regain_record(folder, gain, psrr_db, phase):
    time = np.linspace(0, 9e-3, 18001)
    signal = np.where(time > 0.5e-3, gain * 100e-6 * np.sin(2 * np.pi * 1e3 * (time - 0.5e-3) + 0.4), 0)
    supply_gain = gain / 10 ** (psrr_db / 20)
    supply = np.where(time > 5.5e-3, supply_gain * 10e-3 * np.sin(2 * np.pi * 1e3 * (time - 5.5e-3) + phase), 0)
    drift = 1.1 + 2e-3 * np.exp(-time / 4e-3)
    np.savetxt(folder / "regain.dat", np.column_stack((time, drift + signal + supply)))


@pytest.mark.parametrize("gain, psrr_db, phase", [(100, 66.0, 1.1), (100, 30.7, -2.0), (50, 86.0, 0.0)])
def test_regain_post_known_answer(tmp_path, gain, psrr_db, phase):
    regain_record(tmp_path, gain, psrr_db, phase)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout
    figures = measure.figures_from_log(result.stdout, ["regain_db", "regain_psrr_db"])
    assert figures["regain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    # At 86 dB the supply's part is 25 uV beside a 2 mV drift, which the quadratic baseline follows to
    # within about a microvolt.
    assert figures["regain_psrr_db"] == pytest.approx(psrr_db, abs=0.3)


def test_regain_post_fails_on_a_missing_or_short_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("Error:")
    time = np.linspace(0, 8e-3, 8001)
    np.savetxt(tmp_path / "regain.dat", np.column_stack((time, np.full_like(time, 1.1))))
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("Error:")
