"""Tests of the channel model, its bench and the overload comparison"""

import dataclasses
import math
import os

import numpy as np
import pytest

from model import characterise
from model import blocks, ngspice, noise, overload, recovery
from model.errors import ModelError

GRID = np.geomspace(1, 10e3, 801)
KT4 = 4 * 1.380649e-23 * 300.15
WHITE = noise.Density(1e-16)


def site(**changes):
    values = dict(gm=1e-4, conductance=0.0, bootstrapped=1e-12, grounded=0.5e-12, leak=0.0,
                  follower=WHITE, source=WHITE, pseudo=WHITE, reset=WHITE)
    values.update(changes)
    return noise.Site(**values)


def lna(**changes):
    values = dict(input_capacitance=10e-12, feedback_capacitance=0.1e-12, gate_capacitance=0.4e-12, leak_n=0.0,
                  leak_p=0.0, pair_gm=1e-4, pair_p=WHITE, pair_n=WHITE, mirror_gm=1e-4, degeneration=1e4,
                  mirror_diode=WHITE, mirror_out=WHITE, resistor_diode=WHITE, resistor_out=WHITE,
                  first_conductance=1e-7, first_capacitance=0.3e-12, miller_capacitance=1.76e-12,
                  nulling_resistance=3e4, second_gm=2e-4, second=WHITE, pseudo_n=WHITE, pseudo_p=WHITE,
                  gain=100.0, low_corner=1.0, high_corner=50e3)
    values.update(changes)
    return noise.Lna(**values)


def channel(**changes):
    values = dict(temperature=27.0, electrode=noise.electrode(), reference_coupling=noise.Coupling(1e3, 2.57e-12),
                  site=site(), reference=site(), gate=WHITE, reference_gate=WHITE, lna=lna(), lpf=WHITE,
                  tail=WHITE, bias=WHITE)
    values.update(changes)
    return noise.Channel(**values)


# band integration

def test_white_density_over_the_action_potential_band():
    print("white density, 300 Hz to 5 kHz")
    assert noise.band_rms(GRID, WHITE.at(GRID), "eap") == pytest.approx(math.sqrt(1e-16 * 4700), rel=1e-6, abs=0)


def test_flicker_density_over_a_decade():
    print("1/f density, 10 to 100 Hz")
    density = noise.Density(0.0, flicker=1e-14, exponent=1.0)
    assert noise.rms(GRID, density.at(GRID), 10, 100) == pytest.approx(math.sqrt(1e-14 * math.log(10)), rel=2e-4, abs=0)


def test_thermal_noise_of_a_resistor():
    assert noise.thermal(27.0, 1e3) == pytest.approx(KT4 * 1e3, rel=1e-9, abs=0)


# electrode and site

def test_electrode_series_capacitance():
    assert noise.electrode().capacitance == pytest.approx(1 / (1 / 35.9e-12 + 1 / 17.3e-12 + 1 / 3.3e-12), rel=1e-12, abs=0)
    assert noise.electrode().resistance == 125e3


def test_interface_is_a_capacitive_divider_at_1_khz():
    print("electrode divider into a 1 pF gate with half of 1 pF bootstrapped away")
    coupling = noise.electrode()
    gate = site(gm=1e-4, conductance=1e-4, bootstrapped=1e-12, grounded=0.5e-12)
    transfer = noise.interface_transfer(np.array([1e3]), coupling, gate)[0]
    assert abs(transfer) == pytest.approx(coupling.capacitance / (coupling.capacitance + 1e-12), rel=1e-3, abs=0)


def test_follower_gain_falls_with_output_conductance():
    assert noise.follower_gain(site(gm=1e-4, conductance=0.5e-4)) == pytest.approx(2 / 3, rel=1e-12, abs=0)


def test_follower_noise_is_raised_by_the_bootstrap():
    print("output current noise referred through gm (1 - k)")
    coupling = noise.Coupling(0.0, 2.5e-12)
    referral = noise.output_to_gate(np.array([1e3]), coupling, site())[0]
    # k = C_b / (C_c + C_g + C_b) = 1 / 4
    assert referral == pytest.approx(1 / (1e-4 * 0.75), rel=1e-9, abs=0)


def test_pseudo_resistor_current_divides_into_the_gate_capacitance():
    coupling = noise.Coupling(0.0, 2.5e-12)
    sources = noise.site_noise(np.array([100.0]), coupling, site(pseudo=noise.Density(1e-30)))
    omega = 2 * math.pi * 100
    assert sources["pseudo-resistor"][0] == pytest.approx(1e-30 / (omega * 3e-12) ** 2, rel=1e-9, abs=0)


def test_gate_reset_current_divides_into_the_gate_capacitance():
    print("off reset switch current into 2.5 pF coupled and 0.5 pF grounded")
    coupling = noise.Coupling(0.0, 2.5e-12)
    quiet = noise.Density(0.0)
    sources = noise.site_noise(np.array([100.0]), coupling, site(pseudo=quiet, reset=noise.Density(1e-30)))
    omega = 2 * math.pi * 100
    assert sources["gate reset"][0] == pytest.approx(1e-30 / (omega * 3e-12) ** 2, rel=1e-9, abs=0)
    assert sources["pseudo-resistor"][0] == 0
    assert set(sources) == {"follower", "current source", "pseudo-resistor", "gate reset"}


def test_gate_reset_and_pseudo_resistor_of_equal_current_have_equal_shares():
    print("switch current equal to the pseudo-resistor's, on both sites")
    current = noise.Density(1e-30, flicker=1e-29, exponent=1.0)
    test = channel(site=site(pseudo=current, reset=current),
                   reference=site(conductance=1e-4, pseudo=current, reset=current))
    rows, _ = noise.shares(GRID, noise.sources(GRID, test))
    found = {row.name: row for row in rows}
    for side in ("site", "reference"):
        for band in noise.BANDS:
            reset = found[f"{side} gate reset"]
            assert reset.rms[band] > 0
            assert reset.rms[band] == pytest.approx(found[f"{side} pseudo-resistor"].rms[band], rel=1e-12, abs=0)
            assert reset.fraction[band] == pytest.approx(found[f"{side} pseudo-resistor"].fraction[band],
                                                         rel=1e-12, abs=0)


@pytest.mark.parametrize("pseudo, reset", [(1e-30, 4e-30), (4e-30, 1e-30)])
def test_gate_reset_is_its_own_source(pseudo, reset):
    print(f"pseudo-resistor {pseudo:g} and reset switch {reset:g} A^2/Hz")
    test = channel(site=site(pseudo=noise.Density(pseudo), reset=noise.Density(reset)))
    densities = noise.sources(np.array([1e3]), test)
    assert densities["site gate reset"][0] == pytest.approx(densities["site pseudo-resistor"][0] * reset / pseudo,
                                                            rel=1e-9, abs=0)


def test_reference_gate_reset_is_scaled_by_the_gain_ratio():
    reference = site(conductance=1e-4, reset=noise.Density(4e-30))
    sources = noise.sources(np.array([1e3]), channel(reference=reference))
    own = noise.site_noise(np.array([1e3]), noise.Coupling(1e3, 2.57e-12), reference)["gate reset"][0]
    assert sources["reference gate reset"][0] == pytest.approx(own * 0.25, rel=1e-9, abs=0)


def test_reference_site_is_scaled_by_the_gain_ratio():
    reference = site(conductance=1e-4)
    sources = noise.sources(np.array([1e3]), channel(reference=reference))
    own = noise.site_noise(np.array([1e3]), noise.Coupling(1e3, 2.57e-12), reference)["follower"][0]
    assert sources["reference follower"][0] == pytest.approx(own * 0.25, rel=1e-9, abs=0)


# LNA

def test_lna_input_gain_is_the_noise_gain_over_the_signal_gain():
    gain = noise.lna_input_gain(np.array([1e3]), lna())[0]
    assert abs(gain) == pytest.approx((10 + 0.1 + 0.4) / 10, rel=1e-9, abs=0)


def test_lna_pair_noise():
    sources = noise.lna_noise(np.array([1e3]), lna(pair_p=noise.Density(4e-24), pair_n=noise.Density(0.0)))
    assert sources["LNA input pair"][0] == pytest.approx(4e-24 / 1e-8 * 1.05 ** 2, rel=1e-9, abs=0)


def test_lna_mirror_degeneration():
    print("degenerated mirror: i_d / (1 + gR) and v_R g / (1 + gR)")
    quiet = noise.Density(0.0)
    devices = noise.lna_noise(np.array([1e3]), lna(mirror_diode=noise.Density(9e-24), mirror_out=quiet,
                                                    resistor_diode=quiet, resistor_out=quiet))
    assert devices["LNA mirror load"][0] == pytest.approx(9e-24 / 4 / 1e-8 * 1.05 ** 2, rel=1e-9, abs=0)
    resistors = noise.lna_noise(np.array([1e3]), lna(mirror_diode=quiet, mirror_out=quiet,
                                                      resistor_diode=noise.Density(1e-24), resistor_out=quiet))
    assert resistors["LNA mirror load"][0] == pytest.approx(1e-24 * 0.25 / 1e-8 * 1.05 ** 2, rel=1e-9, abs=0)


def test_lna_pseudo_resistor_at_gn_returns_through_c1():
    quiet = noise.Density(0.0)
    sources = noise.lna_noise(np.array([10.0]), lna(pseudo_n=noise.Density(1e-30), pseudo_p=quiet))
    assert sources["LNA pseudo-resistors"][0] == pytest.approx(1e-30 / (2 * math.pi * 10 * 10e-12) ** 2, rel=1e-9, abs=0)


def test_lna_transfer_corners():
    transfer = np.abs(noise.lna_transfer(np.array([1.0, 1e3, 50e3]), lna()))
    assert transfer[0] == pytest.approx(100 / math.sqrt(2), rel=1e-3, abs=0)
    assert transfer[1] == pytest.approx(100, rel=1e-3, abs=0)
    assert transfer[2] == pytest.approx(100 / math.sqrt(2), rel=1e-3, abs=0)


# shares

@pytest.mark.parametrize("order", [("large", "small"), ("small", "large")])
def test_shares_put_the_largest_first(order):
    values = {"large": noise.Density(4e-16).at(GRID), "small": noise.Density(1e-16).at(GRID)}
    rows, totals = noise.shares(GRID, {name: values[name] for name in order})
    assert [row.name for row in rows] == ["large", "small"]
    assert rows[0].fraction["eap"] == pytest.approx(0.8, rel=1e-9, abs=0)
    assert rows[1].fraction["lfp"] == pytest.approx(0.2, rel=1e-9, abs=0)
    assert totals["eap"] == pytest.approx(math.sqrt(5e-16 * 4700), rel=1e-6, abs=0)


def test_channel_sources_add_up():
    densities = noise.sources(GRID, channel())
    assert set(densities) >= {"site follower", "reference follower", "selected gate", "LNA input pair",
                              "low-pass filter", "bias"}
    assert set(densities) >= {"site pseudo-resistor", "reference pseudo-resistor", "site gate reset",
                              "reference gate reset"}
    assert all(np.all(np.isfinite(value)) and np.all(value >= 0) for value in densities.values())


def test_electrolyte_at_the_gate():
    grid = np.array([1e3])
    test = channel()
    transfer = abs(noise.interface_transfer(grid, test.electrode, test.site)[0])
    assert noise.electrolyte(grid, test)[0] == pytest.approx(KT4 * 125e3 * transfer ** 2, rel=1e-9, abs=0)


# fitting

def test_fit_density_recovers_white_and_flicker():
    truth = noise.Density(1e-24, 1e-20, 1.1)
    fitted = noise.fit_density(GRID, truth.at(GRID))
    assert fitted.white == pytest.approx(1e-24, rel=1e-3, abs=0)
    assert fitted.flicker == pytest.approx(1e-20, rel=1e-3, abs=0)
    assert fitted.exponent == pytest.approx(1.1, rel=1e-3, abs=0)


def test_fit_density_of_white_noise_has_no_flicker():
    fitted = noise.fit_density(GRID, np.full(GRID.shape, 3e-24))
    assert fitted.white == pytest.approx(3e-24, rel=1e-6, abs=0)
    assert fitted.flicker == 0


def test_a_silent_device_fits_to_zero_and_keeps_its_line():
    print("a device without noise is carried as a zero source")
    fitted = noise.fit_density(GRID, np.zeros(GRID.shape))
    assert fitted == noise.Density(0.0)
    rows, _ = noise.shares(GRID, noise.sources(GRID, channel(site=site(reset=fitted))))
    found = {row.name: row for row in rows}
    assert found["site gate reset"].rms == {band: 0.0 for band in noise.BANDS}
    assert found["reference gate reset"].rms["eap"] > 0


# refused inputs

@pytest.mark.parametrize("make", [
    lambda: noise.Density(-1e-20),
    lambda: noise.Density(float("nan")),
    lambda: noise.Density(1e-20, exponent=0),
    lambda: noise.Density("1e-20"),
    lambda: noise.Coupling(1e3, 0.0),
    lambda: noise.Coupling(-1.0, 1e-12),
    lambda: noise.electrode(oxide=0),
    lambda: site(gm=0.0),
    lambda: site(grounded=-1e-15),
    lambda: site(follower=1e-24),
    lambda: site(bootstrapped=0.0, grounded=0.0),
    lambda: lna(low_corner=60e3),
    lambda: lna(pair_gm=float("inf")),
    lambda: channel(site=lna()),
    lambda: channel(temperature=-300.0),
    lambda: noise.thermal(27.0, -1.0),
    lambda: noise.fit_density(GRID[:3], np.ones(3)),
    lambda: noise.fit_density(GRID, np.where(GRID > 100, 0.0, 1.0)),
    lambda: noise.sources(np.array([0.0, 1.0]), channel()),
    lambda: noise.shares(GRID, {}),
    lambda: noise.shares(GRID, {"short": np.ones(5)}),
    lambda: noise.shares(GRID, {"negative": -np.ones(GRID.shape)}),
    lambda: noise.band_rms(GRID, np.ones(GRID.shape), "ultrasound"),
])
def test_model_refuses(make):
    with pytest.raises(ModelError):
        make()


@pytest.mark.parametrize("name", ["follower", "source", "pseudo", "reset"])
@pytest.mark.parametrize("make", [
    lambda: noise.Density(-1e-30),
    lambda: noise.Density(float("nan")),
    lambda: noise.Density(float("inf")),
    lambda: noise.Density(1e-30, flicker=-1e-30),
    lambda: -1e-30,
    lambda: float("nan"),
    lambda: None,
])
def test_site_refuses_a_bad_density(name, make):
    with pytest.raises(ModelError):
        site(**{name: make()})


@pytest.mark.parametrize("name", ["pseudo", "reset"])
def test_site_needs_every_density(name):
    values = {item.name: getattr(site(), item.name) for item in dataclasses.fields(noise.Site)}
    del values[name]
    with pytest.raises(TypeError):
        noise.Site(**values)


# recovery

def test_recovery_of_a_linear_resistor():
    print("linear 1 TOhm with 2.7 pF from 0.3 V")
    voltage = np.linspace(-0.4, 0.4, 801)
    resistance, capacitance = 1e12, 2.7e-12
    rest, times, time, curve = recovery.relax(voltage, voltage / resistance, capacitance, 0.3)
    tau = resistance * capacitance
    assert rest == pytest.approx(0.0, abs=1e-12)
    assert times[1e-3] == pytest.approx(tau * math.log(300), rel=1e-4, abs=0)
    assert times[1e-2] == pytest.approx(tau * math.log(30), rel=1e-4, abs=0)
    assert np.allclose(curve, 0.3 * np.exp(-time / tau), rtol=0, atol=1e-6)


def test_recovery_about_an_offset_rest():
    voltage = np.linspace(-0.4, 0.4, 801)
    rest, times, _, _ = recovery.relax(voltage, (voltage - 0.05) / 1e12, 1e-12, -0.25)
    assert rest == pytest.approx(0.05, abs=1e-9)
    assert times[1e-3] == pytest.approx(math.log(300), rel=1e-4, abs=0)


def test_recovery_jump_is_the_coupling_share():
    assert recovery.gate_jump(0.3, 2.5e-12, 0.5e-12) == pytest.approx(0.25, rel=1e-12, abs=0)
    assert recovery.gate_jump(-0.3, 2.5e-12, 0.5e-12) == pytest.approx(-0.25, rel=1e-12, abs=0)


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(-0.4, 0.4, 11), np.linspace(-0.4, 0.4, 11) + 1.0),
    (np.linspace(-0.4, 0.4, 11), -np.linspace(-0.4, 0.4, 11)),
    (np.linspace(0.4, -0.4, 11), np.linspace(0.4, -0.4, 11)),
    (np.linspace(-0.4, 0.4, 11), np.where(np.arange(11) == 3, np.nan, np.linspace(-0.4, 0.4, 11))),
    (np.linspace(-0.4, 0.4, 11), np.sin(np.linspace(-0.4, 0.4, 11) * 30)),
    (np.linspace(-0.4, 0.4, 3), np.linspace(-0.4, 0.4, 3)),
])
def test_recovery_refuses_an_unusable_curve(voltage, current):
    with pytest.raises(ModelError):
        recovery.relax(voltage, current, 1e-12, 0.3)


def test_recovery_refuses_a_start_outside_the_curve():
    voltage = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(ModelError):
        recovery.relax(voltage, voltage / 1e12, 1e-12, 0.3)


def test_last_crossing_of_an_exponential():
    time = np.linspace(0, 10, 10001)
    value = np.where(time < 1, 0.0, 0.3 * np.exp(-(time - 1)))
    assert overload.last_crossing(time, value, 1e-3, 1.0) == pytest.approx(math.log(300), rel=1e-5, abs=0)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.3, 0.2, 0.1, 0.0])),
    (np.linspace(0, 1, 5), np.full(5, 0.3)),
    (np.linspace(0, 1, 5), np.zeros(5)),
    (np.linspace(0, 1, 5), np.array([0.3, np.nan, 0.1, 0.0, 0.0])),
])
def test_last_crossing_refuses(time, value):
    with pytest.raises(ModelError):
        overload.last_crossing(time, value, 1e-3, 0.0)


# ngspice output

def test_read_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("selected_follower_gm = 6.823689e-05\n\nv_osel = 9.968272e-01\n")
    values = ngspice.read_values(str(path))
    assert values == {"selected_follower_gm": 6.823689e-05, "v_osel": 0.9968272}
    with pytest.raises(ModelError):
        values["v_oref"]


@pytest.mark.parametrize("text", ["gm = 6.8e-05\ngds 1e-9\n", "gm = nan\n", "gm = 1e-3x\n", "\n"])
def test_read_values_refuses_garbled(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        ngspice.read_values(str(path))


TABLE = """ frequency       z_re            z_im
 1.00000000e+00  2.04671046e+04  1.81919970e+02
 1.58489319e+00  2.04705138e+04  1.14855783e+02
"""


def test_read_table(tmp_path):
    path = tmp_path / "z.dat"
    path.write_text(TABLE)
    scale, table = ngspice.read_table(str(path))
    assert scale == "frequency"
    assert table["z_im"][1] == pytest.approx(114.855783, rel=1e-9)


@pytest.mark.parametrize("text", [
    TABLE.replace("1.14855783e+02", ""),
    TABLE.replace("1.14855783e+02", "1.1x"),
    TABLE.replace("1.14855783e+02", "nan"),
    TABLE.split("\n", 1)[1],
    TABLE.replace("z_im", "z_re"),
    TABLE.replace("1.58489319e+00", "0.5"),
    TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n",
])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "z.dat"
    path.write_text(text)
    with pytest.raises(ModelError):
        ngspice.read_table(str(path))


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        ngspice.read_table(str(tmp_path / "none.dat"))
    with pytest.raises(ModelError):
        ngspice.read_values(str(tmp_path / "none.txt"))


NETLIST = """* cells
.subckt site g o vb gate_reset VDD VSS
* follower
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2
+ as=40.6 ad=40.6
xs o vb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 $ current source
xreset g gate_reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
cwg g VSS 10f
.ends
.subckt core o3 mo
X1 d1 gp ts ts sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 w=20 l=2
.ends
"""


def test_parse_subcircuits():
    cells = ngspice.parse_subcircuits(NETLIST)
    assert set(cells) == {"site", "core"}
    follower = cells["site"].element("xf")
    assert follower.nodes == ("vss", "g", "o", "o")
    assert follower.model == "sky130_fd_pr__pfet_01v8"
    assert follower.parameters["ad"] == "40.6"
    assert cells["site"].element("cwg").model == "10f"
    assert cells["core"].element("x1").nodes[1] == "gp"


def test_reset_switch_noise_vector():
    reset = ngspice.parse_subcircuits(NETLIST)["site"].element("xreset")
    assert reset.nodes == ("g", "gate_reset", "vss", "vss")
    assert characterise.vectors_of("xactive", [reset]) == ["onoise.m.xactive.xreset.msky130_fd_pr__nfet_g5v0d10v5"]


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends\n.subckt core", ".subckt core"),
    NETLIST.rsplit(".ends", 1)[0],
    NETLIST + NETLIST,
    "+ w=1\n" + NETLIST,
    NETLIST.replace("w=20 l=16", "w=20 l=16 extra"),
])
def test_parse_subcircuits_refuses(text):
    with pytest.raises(ModelError):
        ngspice.parse_subcircuits(text)


def test_failures_in_a_log():
    assert ngspice.failures("Doing analysis at TEMP = 27\nNote: Dynamic gmin stepping completed\n") == []
    assert len(ngspice.failures("Error: no such vector z_re\nNote: Transient op started\n")) == 2


# block results

def test_device_totals_leave_out_the_generators():
    columns = {"onoise_spectrum": np.ones(2), "onoise.m.xa.xf.msky130_fd_pr__pfet_01v8": np.ones(2),
               "onoise.m.xa.xf.msky130_fd_pr__pfet_01v8.id": np.ones(2),
               "onoise_r.xlna.xrsd.rbody": np.ones(2), "onoise_r.xlna.xrsd.rbody_thermal": np.ones(2)}
    assert set(blocks.device_totals(columns)) == {"onoise.m.xa.xf.msky130_fd_pr__pfet_01v8",
                                                  "onoise_r.xlna.xrsd.rbody"}


def test_check_totals_finds_a_missing_device():
    columns = {"onoise_spectrum": np.full(2, 5.0), "onoise.m.xa.xf.msky130_fd_pr__pfet_01v8": np.full(2, 3.0),
               "onoise.m.xa.xs.msky130_fd_pr__pfet_01v8": np.full(2, 4.0)}
    assert len(blocks.check_totals(columns)) == 2
    del columns["onoise.m.xa.xs.msky130_fd_pr__pfet_01v8"]
    with pytest.raises(ModelError):
        blocks.check_totals(columns)


def test_power_under_an_instance_takes_every_kind_of_device():
    totals = {"onoise.m.xbias.xnns.msky130_fd_pr__nfet_01v8": np.full(2, 3.0),
              "onoise_r.xbias.xrb0.rbody": np.full(2, 4.0),
              "onoise.m.xlna.xmd1.msky130_fd_pr__nfet_01v8_lvt": np.full(2, 5.0)}
    power, names = blocks.power_under(totals, "xbias")
    assert np.allclose(power, 25.0, rtol=1e-12, atol=0)
    assert len(names) == 2
    with pytest.raises(ModelError):
        blocks.power_under(totals, "xlpf")
    with pytest.raises(ModelError):
        blocks.instance_path("onoise_spectrum")


def test_current_density_from_a_transimpedance():
    frequency = np.array([1.0, 10.0, 100.0])
    density = blocks.current_density(frequency, np.full(3, 4e-12), frequency, np.full(3, 2e4))
    assert np.allclose(density, 1e-20, rtol=1e-12, atol=0)


def test_power_of_refuses_a_missing_vector():
    with pytest.raises(ModelError):
        blocks.power_of({"onoise_spectrum": np.ones(2)}, ["onoise.m.xa.xf.msky130_fd_pr__pfet_01v8"])


def test_corners_of_a_band_pass():
    frequency = np.geomspace(0.01, 1e6, 321)
    gain = np.abs(noise.lna_transfer(frequency, lna(low_corner=0.8, high_corner=48e3)))
    low, high = blocks.corners(frequency, gain)
    assert low == pytest.approx(0.8, rel=0.01, abs=0)
    assert high == pytest.approx(48e3, rel=0.01, abs=0)
    assert blocks.upper_corner(frequency, gain, reference=100.0) == pytest.approx(48e3, rel=0.01, abs=0)


def test_spice_values():
    assert blocks.spice_value("20f") == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert blocks.spice_value("1.5meg") == pytest.approx(1.5e6, rel=1e-12)
    assert blocks.spice_value("25fF") == pytest.approx(25e-15, rel=1e-12, abs=0)
    with pytest.raises(ModelError):
        blocks.spice_value("x20f")


def test_fill_a_deck():
    assert characterise.fill("r1 a b {{value}} $ {vdd}", {"value": "1k"}) == "r1 a b 1k $ {vdd}"
    with pytest.raises(ModelError):
        characterise.fill("r1 a b {{value}} {{other}}", {"value": "1k"})


# column

def test_the_channel_is_the_default_top():
    assert characterise.top_of([]).name == "apus_mux"
    assert characterise.top_of([]).mux == "core"
    column = characterise.top_of(["--top", "apus_col64"])
    assert (column.name, column.mux, column.instance, column.sites) == ("apus_col64", "column", "xcol", 64)


@pytest.mark.parametrize("arguments", [["--top"], ["--top", "apus_col8"], ["apus_col64"], ["--top", "apus_col64", "x"],
                                       ["--site", "apus_col64"]])
def test_top_of_refuses(arguments):
    with pytest.raises(ModelError):
        characterise.top_of(arguments)


def test_other_sites_of_the_channel_and_the_column():
    channel_top, column_top = characterise.TOPS["apus_mux"], characterise.TOPS["apus_col64"]
    channel_lines = characterise.other_sites(channel_top, [0, 7], 7779.0)
    assert channel_lines == ["r0 level o0 7779 noisy=0", "r7 level o7 7779 noisy=0"]
    column_lines = characterise.other_sites(column_top, [n for n in range(64) if n != 3], 7779.0)
    assert len(column_lines) == 63
    assert column_lines[0] == "xs0 VSS o0 vb VSS VSS VDD VSS site"
    assert not any(line.split()[2] == "o3" for line in column_lines)


def test_the_column_in_the_cores_place():
    with open(os.path.join(characterise.ROOT, "cells", "column.spice")) as handle:
        column = ngspice.parse_subcircuits(handle.read())["column"]
    assert column.ports[:2] == ("vdd", "vss")
    selected = blocks.between(column, "o3", "mo")
    assert sorted(element.name for element in selected) == ["xt3n", "xt3p"]
    reference = blocks.between(column, "oref", "mr")
    assert sorted(element.name for element in reference) == ["xtrn", "xtrp"]
    assert len(blocks.between(column, "ox", "mr")) == 2 * 63
    assert len(blocks.connected(column, "gp")) == len(blocks.connected(column, "gn")) == 4


def test_top_cell_loads_on_a_block_deck_node():
    top = ngspice.parse_subcircuits(".subckt top a b VSS\ncwa a VSS 20f\ncwb b VSS 30f\ncab a b 5f\n"
                                    "xd VSS a sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26\n.ends\n")["top"]
    bench = object.__new__(characterise.Bench)
    bench.top = top
    assert bench.wire_load("a", "n") == ["cwa_n n VSS 20f",
                                         "xd_n VSS n sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26"]
    assert bench.wire_load("b", "b") == ["cwb_b b VSS 30f"]
    assert bench.wire_load("c", "c") == []
