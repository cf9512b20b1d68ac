"""Tests of the filter residual model and its transistor check"""

import dataclasses
import math
import os

import numpy as np
import pytest

from model import ngspice, residual, residual_check
from model.errors import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VOLTAGE = tuple(np.linspace(0.0, 1.8, 19))
VCM = 1.1


def flat(**changes):
    values = dict(first_tail=100e-9, second_tail=100e-9, first_gm=1.28e-6, second_gm=1.32e-6, vcm=VCM,
                  voltage=VOLTAGE, unit=(3e-12,) * len(VOLTAGE), first_units=9, second_units=4,
                  first_fixed=25e-15, second_fixed=1.035e-12)
    values.update(changes)
    return residual.Filter(**values)


def linear_unit(base=1e-12, rise=1e-12):
    """A unit whose capacitance rises linearly with its voltage, base + rise * v."""
    return tuple(base + rise * np.array(VOLTAGE))


def charge_time(units, fixed, base, rise, start, end, current):
    """Time to slew from start to end at a constant current into units * (base + rise v) + fixed."""
    charge = (units * base + fixed) * (end - start) + units * rise * (end ** 2 - start ** 2) / 2
    return abs(charge) / current


# small-signal limit

@pytest.mark.parametrize("v1, out", [(0.1e-3, 0.05e-3), (-0.05e-3, -0.1e-3), (0.1e-3, -0.05e-3)])
def test_small_start_follows_the_second_order_step(v1, out):
    print(f"small start, v1 {v1 * 1e3:g} mV and out {out * 1e3:g} mV from vcm, constant C")
    parameters = flat()
    first = 9 * 3e-12 + 25e-15
    second = 4 * 3e-12 + 1.035e-12
    a, b = parameters.first_gm / first, parameters.second_gm / second
    decay = b / 2
    ringing = math.sqrt(a * b - decay ** 2)
    times = np.linspace(0, 200e-6, 41)
    slope = b * (v1 - out)
    expected = np.exp(-decay * times) * (out * np.cos(ringing * times)
                                         + (slope + decay * out) / ringing * np.sin(ringing * times))
    model = residual.residual(parameters, VCM + v1, VCM + out, times)
    assert np.allclose(model, expected, rtol=0, atol=1e-4 * max(abs(v1), abs(out)))


def test_small_signal_envelope_is_that_of_the_filter():
    print("envelope time constant 2 C2 / gm2 from a small start")
    parameters = flat()
    envelope = 2 * (4 * 3e-12 + 1.035e-12) / parameters.second_gm
    ringing = math.sqrt(parameters.first_gm * parameters.second_gm / ((9 * 3e-12 + 25e-15) * (4 * 3e-12 + 1.035e-12))
                        - (1 / envelope) ** 2)
    half = math.pi / ringing
    start = residual.residual(parameters, VCM, VCM + 1e-3, [0.0, half])
    assert start[1] / start[0] == pytest.approx(-math.exp(-half / envelope), rel=1e-3, abs=0)


# large-signal limit

@pytest.mark.parametrize("out, sign", [(VCM - 0.5, 1), (VCM + 0.5, -1)])
def test_out_slews_at_its_tail_current(out, sign):
    print(f"out slews {'up' if sign > 0 else 'down'} at I2 / C2 with the first OTA idle")
    parameters = flat(first_tail=1e-15, first_gm=1e-14, second_gm=1e-3)
    rate = parameters.second_tail / (4 * 3e-12 + 1.035e-12)
    model = residual.residual(parameters, VCM, out, [20e-6])[0]
    assert model == pytest.approx(out - VCM + sign * rate * 20e-6, rel=1e-6, abs=0)


def test_v1_slews_over_its_own_capacitance():
    print("v1 slews down at I1 over 9 units of a linear C-V, out held high")
    parameters = flat(unit=linear_unit(), second_tail=1e-15, second_gm=1e-14, first_gm=1e-3)
    end = 0.7
    time = charge_time(9, 25e-15, 1e-12, 1e-12, 1.0, end, parameters.first_tail)
    v1, out = residual.states(parameters, 1.0, 1.6, [time])
    assert v1[0] == pytest.approx(end, abs=1e-6)
    assert out[0] == pytest.approx(1.6, abs=1e-6)


def test_out_slews_over_its_own_capacitance():
    print("out slews up at I2 over 4 units of a linear C-V and the port load")
    parameters = flat(unit=linear_unit(), first_tail=1e-15, first_gm=1e-14, second_gm=1e-3)
    time = charge_time(4, 1.035e-12, 1e-12, 1e-12, 0.5, 0.8, parameters.second_tail)
    assert residual.residual(parameters, 1.4, 0.5, [time])[0] == pytest.approx(0.8 - VCM, abs=1e-6)


def test_out_and_v1_rest_at_their_offsets():
    print("out rests 2 mV above x and 0.5 mV above v1")
    parameters = flat(first_offset=2e-3, second_offset=0.5e-3)
    v1, out = residual.states(parameters, VCM + 1e-3, VCM, [2e-3])
    assert out[0] - VCM == pytest.approx(2e-3, abs=1e-7)
    assert v1[0] - VCM == pytest.approx(1.5e-3, abs=1e-7)


# either side of vcm

@pytest.mark.parametrize("v1, out", [(0.3, 0.45), (0.45, 0.3)])
def test_starts_on_either_side_are_mirror_images(v1, out):
    print(f"v1 and out {v1:g} and {out:g} V either side of vcm, constant C")
    parameters = flat()
    times = np.linspace(0, 300e-6, 31)
    above = residual.residual(parameters, VCM + v1, VCM + out, times)
    below = residual.residual(parameters, VCM - v1, VCM - out, times)
    assert np.allclose(above, -below, rtol=0, atol=1e-7)
    assert above[0] == pytest.approx(out, abs=1e-12)


def test_swapped_start_levels_give_another_residual():
    parameters = flat()
    times = [50e-6, 100e-6]
    first = residual.residual(parameters, VCM - 0.3, VCM - 0.45, times)
    second = residual.residual(parameters, VCM - 0.45, VCM - 0.3, times)
    assert np.all(first - second > 0.1)


def test_a_start_below_vcm_recovers_faster_on_a_falling_cv():
    print("the units fall below vcm, so a start 0.5 V below slews faster than one 0.5 V above")
    parameters = flat(unit=linear_unit())
    below = residual.residual(parameters, VCM - 0.5, VCM - 0.5, [60e-6])[0]
    above = residual.residual(parameters, VCM + 0.5, VCM + 0.5, [60e-6])[0]
    assert below < 0 < above
    assert abs(below) < abs(above) - 0.05


# unusable input

@pytest.mark.parametrize("changes", [
    {"first_tail": 0.0}, {"second_tail": -1e-9}, {"first_gm": float("nan")}, {"second_gm": 0},
    {"first_fixed": -1e-15}, {"second_fixed": float("inf")}, {"vcm": 2.5}, {"first_units": 0},
    {"second_units": 2.5}, {"first_units": True}, {"first_offset": float("nan")},
    {"unit": (3e-12,) * 18}, {"unit": (3e-12,) * 18 + (0.0,)}, {"unit": (3e-12,) * 18 + (float("nan"),)},
    {"voltage": tuple(reversed(VOLTAGE))}, {"voltage": VOLTAGE[:3], "unit": (3e-12,) * 3}, {"voltage": None},
])
def test_garbled_parameters_are_refused(changes):
    with pytest.raises(ModelError):
        flat(**changes)


def test_a_missing_parameter_is_refused():
    values = {item.name: getattr(flat(), item.name) for item in dataclasses.fields(residual.Filter)}
    del values["second_tail"]
    with pytest.raises(TypeError):
        residual.Filter(**values)


@pytest.mark.parametrize("v1, out, times", [
    (VCM, VCM - 0.4, [0.0, 2e-6, 1e-6]), (VCM, VCM - 0.4, [1e-6, 1e-6]), (VCM, VCM - 0.4, [-1e-6, 1e-6]),
    (VCM, VCM - 0.4, [float("nan")]), (VCM, VCM - 0.4, []), (float("nan"), VCM, [1e-6]),
    (VCM, 2.0, [1e-6]), (-0.1, VCM, [1e-6]),
])
def test_garbled_start_or_times_are_refused(v1, out, times):
    with pytest.raises(ModelError):
        residual.residual(flat(), v1, out, times)


def test_parameters_must_be_a_filter():
    with pytest.raises(ModelError):
        residual.residual({"vcm": VCM}, VCM, VCM, [1e-6])


def test_leaving_the_cv_table_is_refused():
    voltage = tuple(np.linspace(0.9, 1.3, 9))
    parameters = flat(voltage=voltage, unit=(3e-12,) * 9, vcm=1.25, first_offset=0.1)
    with pytest.raises(ModelError):
        residual.residual(parameters, 0.95, 0.95, [1e-3])


# C-V from the ramp

def ramp(delay=10e-6, length=1e-3, top=1.8, points=1011):
    time = np.linspace(0, delay + length, points)
    gate = np.clip((time - delay) / length, 0, 1) * top
    return time, gate, top / length


def test_unit_cv_from_a_ramp():
    print("C = i / (dV/dt) on a ramp through a linear C-V")
    time, gate, slope = ramp()
    current = (1e-12 + 1e-12 * gate) * slope
    voltage, capacitance = residual.unit_cv(time, gate, current)
    assert voltage[0] < 0.01 and voltage[-1] > 1.79
    assert np.allclose(capacitance, 1e-12 + 1e-12 * voltage, rtol=1e-9, atol=0)


@pytest.mark.parametrize("garble", ["nan", "backwards", "flat", "negative", "short"])
def test_unit_cv_refuses_an_unusable_ramp(garble):
    time, gate, slope = ramp()
    current = np.full_like(time, 3e-12 * slope)
    if garble == "nan":
        current[500] = np.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "flat":
        gate = np.zeros_like(time)
    elif garble == "negative":
        current = -current
    else:
        time, gate, current = time[:5], gate[:5], current[:5]
    with pytest.raises(ModelError):
        residual.unit_cv(time, gate, current)


# netlist

def write_netlist(folder, change=None, cells=("lpf", "bias")):
    text = ""
    for cell in cells:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            text += handle.read() + "\n"
    if change:
        old, new = change
        assert old in text
        text = text.replace(old, new)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_topology_of_the_filter(tmp_path):
    print("lpf: nine units on v1, four on out, two tail units per OTA")
    lpf, first, second, units = residual.topology(write_netlist(tmp_path))
    assert (first.output, first.feedback, second.output, second.feedback) == ("v1", "out", "out", "out")
    assert [element.name for element in first.pair] == ["xn1a", "xn1b"]
    assert [element.name for element in second.pair] == ["xn2a", "xn2b"]
    assert sorted(element.name for element in first.tails) == ["xt1a2", "xt1b2"]
    assert sorted(element.name for element in second.tails) == ["xt2a2", "xt2b2"]
    assert (len(units["v1"]), len(units["out"])) == (9, 4)
    assert residual.fixed_capacitance(lpf, "v1") == pytest.approx(25e-15, rel=1e-12, abs=0)
    assert residual.fixed_capacitance(lpf, "out") == pytest.approx(35e-15, rel=1e-12, abs=0)


def test_operating_quantities_name_every_device(tmp_path):
    _, first, second, _ = residual.topology(write_netlist(tmp_path))
    names = dict(residual.operating_quantities(first, second))
    assert names["first_tail_xt1a2"] == "@m.xlpf.xt1a2.msky130_fd_pr__nfet_01v8[id]"
    assert names["second_gm_xn2b"] == "@m.xlpf.xn2b.msky130_fd_pr__nfet_01v8[gm]"
    assert names["level_v1"] == "v(xlpf.v1)"


def test_filter_from_op_values(tmp_path):
    print("tails summed, gm averaged over the pair, units and wires from the netlist")
    lpf, first, second, units = residual.topology(write_netlist(tmp_path))
    values = {"first_tail_xt1a2": 40e-9, "first_tail_xt1b2": 60e-9, "second_tail_xt2a2": 30e-9,
              "second_tail_xt2b2": 50e-9, "first_gm_xn1a": 1.0e-6, "first_gm_xn1b": 1.2e-6,
              "second_gm_xn2a": 1.5e-6, "second_gm_xn2b": 1.7e-6, "level_vcm": 1.1, "level_x": 1.1001,
              "level_v1": 1.0995, "level_out": 1.102, "level_lna": 0.5}
    parameters = residual.filter_from(values, lpf, first, second, units, VOLTAGE, (3e-12,) * len(VOLTAGE))
    assert parameters.first_tail == pytest.approx(100e-9, rel=1e-12, abs=0)
    assert parameters.second_tail == pytest.approx(80e-9, rel=1e-12, abs=0)
    assert parameters.first_gm == pytest.approx(1.1e-6, rel=1e-12, abs=0)
    assert parameters.second_gm == pytest.approx(1.6e-6, rel=1e-12, abs=0)
    assert (parameters.first_units, parameters.second_units) == (9, 4)
    assert parameters.first_fixed == pytest.approx(25e-15, rel=1e-12, abs=0)
    assert parameters.second_fixed == pytest.approx(35e-15 + 1e-12, rel=1e-12, abs=0)
    assert parameters.first_offset == pytest.approx(1.9e-3, rel=1e-9, abs=0)
    assert parameters.second_offset == pytest.approx(2.5e-3, rel=1e-9, abs=0)
    assert parameters.vcm == 1.1


def test_filter_from_needs_every_op_value(tmp_path):
    lpf, first, second, units = residual.topology(write_netlist(tmp_path))
    values = ngspice.Values(first_tail_xt1a2=40e-9, level_vcm=1.1)
    with pytest.raises(ModelError):
        residual.filter_from(values, lpf, first, second, units, VOLTAGE, (3e-12,) * len(VOLTAGE))


@pytest.mark.parametrize("change, cells", [
    (("xc1i VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20", "xc1i VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20"),
     ("lpf", "bias")),
    (("xc2a VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8",
      "xc2a VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.7"), ("lpf", "bias")),
    (None, ("lpf",)),
    (("xn1a mir1 x tail1", "xn1a mir1 x tailx"), ("lpf", "bias")),
])
def test_topology_refuses_an_unusable_netlist(tmp_path, change, cells):
    with pytest.raises(ModelError):
        residual.topology(write_netlist(tmp_path, change, cells))


def test_topology_needs_a_netlist(tmp_path):
    with pytest.raises(ModelError):
        residual.topology(os.path.join(tmp_path, "missing.spice"))


# corner headers

def tt_header():
    with open(os.path.join(CASES, "residual_tt_header.spice")) as handle:
        return handle.read()


@pytest.mark.parametrize("corner, fet, values, rescap, temperature, vdd", [
    ("ss_cold", "ss", "high", "res_high__cap_high", "0", "1.62"),
    ("ff_hot", "ff", "low", "res_low__cap_low", "70", "1.98"),
])
def test_corner_header_from_tt(corner, fet, values, rescap, temperature, vdd):
    print(f"{corner} header from the tt one")
    text = residual_check.corner_header(tt_header(), corner)
    lines = text.splitlines()
    assert lines[0] == f"* {corner}"
    assert f"continuous/parameters_fet_{fet}.spice" in text
    assert f"corners/{fet}.spice" in text and f"corners/{fet}/specialized_cells.spice" in text
    assert f"parameters_res_{values}.spice" in text and f"parameters_cap_{values}.spice" in text
    assert f"rescap/{rescap}.spice" in text and f"rescap/{rescap}__lin.spice" in text
    assert f".temp {temperature}" in lines and f".param vdd={vdd}" in lines
    assert "tt" not in text and "typical" not in text and "_nom" not in text


def test_tt_header_is_kept():
    assert residual_check.corner_header(tt_header(), "tt") == tt_header()


@pytest.mark.parametrize("old, new, corner", [
    ("parameters_fet_tt", "parameters_fet_ss", "ss_cold"), ("parameters_res_nom", "parameters_res_x", "ff_hot"),
    (".temp 27", "", "ss_cold"), (".param vdd=1.8", "", "tt"), ("", "", "sf_hot"),
])
def test_corner_header_refuses_an_unusable_header(old, new, corner):
    text = tt_header().replace(old, new) if old else tt_header()
    with pytest.raises(ModelError):
        residual_check.corner_header(text, corner)


def test_missing_includes_are_refused(tmp_path):
    present = os.path.join(tmp_path, "present.spice")
    with open(present, "w") as handle:
        handle.write("* present\n")
    residual_check.check_includes(f".include {present}\n")
    for text in (f".include {present}\n.include {tmp_path}/absent.spice\n", "* no includes\n"):
        with pytest.raises(ModelError):
            residual_check.check_includes(text)


# comparison

@pytest.mark.parametrize("model, transistor, expected", [
    (2e-3, 1e-3, 20 * math.log10(2)), (1e-3, 2e-3, -20 * math.log10(2)), (-0.2, -0.1, 20 * math.log10(2)),
])
def test_error_in_decibels(model, transistor, expected):
    assert residual_check.error_db(model, transistor) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("model, transistor", [(1e-3, -1e-3), (-1e-3, 1e-3), (0.0, 1e-3), (1e-3, 0.0),
                                               (float("nan"), 1e-3)])
def test_error_refuses_opposite_signs_and_zeros(model, transistor):
    with pytest.raises(ModelError):
        residual_check.error_db(model, transistor)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_within_a_falling_residual(sign):
    time = np.linspace(0, 100e-6, 101)
    value = sign * (0.5 - 5e3 * time)
    assert residual_check.first_within(time, value, 20e-3, 10e-6) == pytest.approx(86e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 1, 11), np.full(11, 0.5), 0.0), (np.linspace(0, 1, 11), np.zeros(11), 0.0),
    (np.linspace(1, 0, 11), np.linspace(0.5, 0, 11), 0.0), (np.linspace(0, 1, 11), np.linspace(0.5, 0, 11), 2.0),
])
def test_first_within_refuses_an_unusable_record(time, value, start):
    with pytest.raises(ModelError):
        residual_check.first_within(time, value, 20e-3, start)


def test_settle_edges():
    time = np.linspace(0, 30e-6, 301)
    level = np.where((time > 10.05e-6) & (time < 20.05e-6), 1.8, 0.0)
    assert residual_check.edge(time, level, 0.9, True) == pytest.approx(10.05e-6, abs=1e-12)
    assert residual_check.edge(time, level, 0.9, False) == pytest.approx(20.05e-6, abs=1e-12)
    with pytest.raises(ModelError):
        residual_check.edge(time, np.zeros_like(time), 0.9, True)
