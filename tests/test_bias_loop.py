import pytest

import measure
from benches import bias_loop

BIAS = """\
.subckt bias vb vbt vbo vbf vcm_lna vcm VDD VSS
xpc y pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8
xc1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc2 ps y x VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xrc0 x rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
.ends
"""

LNA = """\
.subckt lna gn mo VSS
xc1n1 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
"""

XC1 = "xc1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58"


# probed_copy

def test_probed_copy_moves_only_the_gate():
    copy = bias_loop.probed_copy(LNA + BIAS).splitlines()
    original = BIAS.splitlines()
    assert copy[0] == ".subckt bias_probed vb vbt vbo vbf vcm_lna vcm VDD VSS"
    assert copy[2] == XC1.replace("xc1 y x ", "xc1 y xc1g ")
    assert copy[1] == original[1] and copy[3:] == original[3:]


def test_probed_copy_finds_an_extracted_follower_input_by_its_nodes():
    extracted = BIAS.replace(XC1, "X40 y x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 w=2 l=2")
    copy = bias_loop.probed_copy(extracted).splitlines()
    assert copy[2] == "X40 y xc1g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 w=2 l=2"
    assert copy[3] == BIAS.splitlines()[3]


def test_probed_copy_reads_upper_case():
    copy = bias_loop.probed_copy(BIAS.upper())
    assert "XC1 Y xc1g VSS VSS" in copy
    assert copy.startswith(".SUBCKT bias_probed ")


@pytest.mark.parametrize("netlist", [
    BIAS.replace(XC1 + "\n", ""),
    BIAS.replace(XC1, XC1 + "\n" + XC1),
    BIAS.replace(XC1, XC1.replace(" x VSS", " y VSS", 1)),
    BIAS.replace("xc2 ps y x", "xc2 y x ps"),
    BIAS.replace(XC1, XC1 + "\n+ nf=1"),
    BIAS.replace("xrc0 x rc1", "xrc0 x xc1g"),
    BIAS.replace(".ends\n", ""),
    BIAS + BIAS,
    LNA,
    "",
])
def test_probed_copy_refuses(netlist):
    with pytest.raises(measure.MeasureError):
        bias_loop.probed_copy(netlist)


# read_operating_point

def test_read_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("xprobed.xbias.x = 5.6469381460e-01\n\nvprobe#branch = -6.9e-18\n")
    assert bias_loop.read_operating_point(str(path)) == {"xprobed.xbias.x": 0.5646938146, "vprobe#branch": -6.9e-18}


@pytest.mark.parametrize("text", ["xprobed.xbias.x = nan0.5\n", "xprobed.xbias.x 0.5\n"])
def test_read_operating_point_refuses_garbled(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bias_loop.read_operating_point(str(path))


def test_read_operating_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        bias_loop.read_operating_point(str(tmp_path / "op.txt"))


# operating_point_shift

def operating_point(y_shift, vb_shift):
    return {
        "xplain.xbias.x": 0.5, "xprobed.xbias.x": 0.5, "xprobed.xbias.xc1g": 0.5,
        "xplain.xbias.y": 1.2, "xprobed.xbias.y": 1.2 + y_shift,
        "xplain.vb": 0.45, "xprobed.vb": 0.45 - vb_shift,
        "xplain.xload.prmid": 0.3, "xprobed.xload.prmid": 0.4,
        "vprobe#branch": 0.0,
    }


@pytest.mark.parametrize("y_shift, vb_shift, node, shift", [
    (2e-3, 1e-3, "xprobed.xbias.y", 2e-3),
    (1e-3, 2e-3, "xprobed.vb", 2e-3),
])
def test_operating_point_shift_takes_the_worst_bias_node(y_shift, vb_shift, node, shift):
    found, value = bias_loop.operating_point_shift(operating_point(y_shift, vb_shift))
    assert found == node
    assert value == pytest.approx(shift, rel=1e-6)


def test_operating_point_shift_compares_the_gate_with_x():
    values = operating_point(0, 0)
    values["xprobed.xbias.xc1g"] = 0.503
    assert bias_loop.operating_point_shift(values) == ("xprobed.xbias.xc1g", pytest.approx(3e-3, rel=1e-6))


@pytest.mark.parametrize("drop", ["xplain.xbias.y", "xprobed.xbias.y", "xprobed.xbias.xc1g"])
def test_operating_point_shift_refuses_a_missing_twin(drop):
    values = operating_point(0, 0)
    del values[drop]
    with pytest.raises(measure.MeasureError):
        bias_loop.operating_point_shift(values)
