import math
import os
import subprocess
import sys

import numpy as np
import pytest

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def log_grid(low, high, per_decade=50):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# band_rms

def test_band_rms_white_known_answer():
    frequency = log_grid(1, 10e3)
    density = np.full_like(frequency, 10e-9)
    assert measure.band_rms(frequency, density, 300, 5000) == pytest.approx(10e-9 * math.sqrt(4700), rel=1e-6)


def test_band_rms_flicker_known_answer():
    frequency = log_grid(1, 10e3)
    density = np.sqrt(1e-14 / frequency)
    expected = math.sqrt(1e-14 * math.log(300 / 1))
    assert measure.band_rms(frequency, density, 1, 300) == pytest.approx(expected, rel=2e-3)


def test_band_rms_band_edges_are_interpolated():
    frequency = np.array([100.0, 1000.0, 10000.0])
    density = np.ones(3)
    assert measure.band_rms(frequency, density, 300, 5000) == pytest.approx(math.sqrt(4700), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([300.0, 1000.0, 4000.0], [1.0, 1.0, 1.0]),
    ([100.0, 5000.0, 2000.0, 10000.0], [1.0, 1.0, 1.0, 1.0]),
    ([100.0, 1000.0, 10000.0], [1.0, float("nan"), 1.0]),
    ([100.0, 10000.0], [1.0]),
])
def test_band_rms_refuses_bad_sweeps(frequency, density):
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency, density, 300, 5000)


# resample_log

def test_resample_log_is_exact_on_a_power_law():
    frequency = log_grid(1, 5e3, 50)
    grid = np.logspace(0, math.log10(5e3), 185) * (1 + 1e-12)
    grid[-1] = 5e3
    values = 3.0 * frequency ** -1.5
    assert measure.resample_log(frequency, values, grid) == pytest.approx(3.0 * grid ** -1.5, rel=1e-9)


@pytest.mark.parametrize("values, grid", [
    ([1.0, 2.0, 3.0], [0.5, 2.0]),
    ([1.0, -2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0]),
])
def test_resample_log_refuses_bad_input(values, grid):
    with pytest.raises(measure.MeasureError):
        measure.resample_log([1.0, 2.0, 3.0], values, grid)


# tone_amplitudes

def uneven_time(count=40000):
    rng = np.random.default_rng(7)
    return np.sort(np.concatenate(([0, 12e-3], rng.uniform(0, 12e-3, count))))


@pytest.mark.parametrize("frequencies, expected", [
    ((1e3, 1.3e3), (3e-3, 7e-4)),
    ((1.3e3, 1e3), (7e-4, 3e-3)),
])
def test_tone_amplitudes_known_answer(frequencies, expected):
    time = uneven_time()
    drift = 0.4 + 0.05 * time - 4 * time ** 2
    signal = drift + 3e-3 * np.sin(2 * np.pi * 1e3 * time + 0.3) - 7e-4 * np.cos(2 * np.pi * 1.3e3 * time - 1.1)
    amplitudes = measure.tone_amplitudes(time, signal, frequencies, 2e-3, 12e-3)
    assert amplitudes == pytest.approx(np.array(expected), rel=1e-3)


def test_tone_amplitudes_absent_tone_stays_below_120_db():
    time = np.linspace(0, 12e-3, 6001)
    signal = 1.1 + 0.01 * time + 10e-3 * np.sin(2 * np.pi * 1e3 * time)
    present, absent = measure.tone_amplitudes(time, signal, (1e3, 1.3e3), 2e-3, 12e-3)
    assert present == pytest.approx(10e-3, rel=1e-6)
    assert absent < 1e-6 * present


def good_record():
    time = np.linspace(0, 12e-3, 6001)
    return time, 1.1 + 10e-3 * np.sin(2 * np.pi * 1e3 * time)


def short_signal():
    time, signal = good_record()
    return time, signal[:-1]


def repeated_time():
    time, signal = good_record()
    time[3000] = time[2999]
    return time, signal


def falling_time():
    time, signal = good_record()
    return time[::-1].copy(), signal


def with_value(index, value, in_time=False):
    time, signal = good_record()
    (time if in_time else signal)[index] = value
    return time, signal


@pytest.mark.parametrize("record, frequencies, start, stop", [
    pytest.param(short_signal, (1e3, 1.3e3), 2e-3, 12e-3, id="lengths"),
    pytest.param(repeated_time, (1e3, 1.3e3), 2e-3, 12e-3, id="repeated time"),
    pytest.param(falling_time, (1e3, 1.3e3), 2e-3, 12e-3, id="falling time"),
    pytest.param(good_record, (1e3, 1.3e3), 2e-3, 13e-3, id="past the end"),
    pytest.param(good_record, (1e3, 1.3e3), -1e-3, 12e-3, id="before the start"),
    pytest.param(good_record, (1e3, 1.3e3), 12e-3, 2e-3, id="reversed window"),
    pytest.param(lambda: with_value(4000, float("nan")), (1e3, 1.3e3), 2e-3, 12e-3, id="nan"),
    pytest.param(lambda: with_value(4000, float("inf"), True), (1e3, 1.3e3), 2e-3, 12e-3, id="infinite time"),
    pytest.param(lambda: (np.linspace(0, 12e-3, 7), np.ones(7)), (100, 130), 2e-3, 12e-3, id="too few points"),
    pytest.param(good_record, (0, 1.3e3), 2e-3, 12e-3, id="zero frequency"),
    pytest.param(good_record, (1e3, -1.3e3), 2e-3, 12e-3, id="negative frequency"),
    pytest.param(good_record, (1e3, 1e3), 2e-3, 12e-3, id="duplicate"),
    pytest.param(good_record, (1e3, 1e3 + 0.01), 2e-3, 12e-3, id="near duplicate"),
    pytest.param(good_record, (), 2e-3, 12e-3, id="no tones"),
    pytest.param(good_record, (1e3, 300e3), 2e-3, 12e-3, id="steps too long"),
])
def test_tone_amplitudes_refuses_bad_input(record, frequencies, start, stop):
    time, signal = record()
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, signal, frequencies, start, stop)


# tone_phasors

@pytest.mark.parametrize("phase", [0.3, -2.4])
def test_tone_phasors_keep_amplitude_and_phase(phase):
    time = uneven_time()
    signal = 0.9 - 2 * time + 5e-3 * np.cos(2 * np.pi * 1e3 * time + phase) + 1e-3 * np.sin(2 * np.pi * 2e3 * time)
    tone, harmonic = measure.tone_phasors(time, signal, (1e3, 2e3), 2e-3, 12e-3)
    assert tone == pytest.approx(5e-3 * np.exp(1j * phase), rel=1e-4)
    assert harmonic == pytest.approx(1e-3 * np.exp(-0.5j * np.pi), rel=1e-4)


def test_tone_phasors_subtract_a_known_tone():
    time = uneven_time()
    first = 5e-3 * np.cos(2 * np.pi * 1e3 * time + 0.3)
    second = 2e-4 * np.cos(2 * np.pi * 1e3 * time - 1.2)
    alone = measure.tone_phasors(time, first, (1e3,), 2e-3, 12e-3)[0]
    both = measure.tone_phasors(time, first + second, (1e3,), 2e-3, 12e-3)[0]
    assert abs(both - alone) == pytest.approx(2e-4, rel=1e-4)
    assert np.angle(both - alone) == pytest.approx(-1.2, abs=1e-4)


def test_tone_phasors_refuse_bad_input():
    time, signal = good_record()
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(time, signal[:-1], (1e3,), 2e-3, 12e-3)


# subcircuit and element_tokens

CELLS = """\
.subckt lna gn mo VSS
xc1 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
.SUBCKT site g o vb gate_reset VDD VSS
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2
xreset g gate_reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
.ENDS
"""


def test_subcircuit_takes_its_own_lines_only():
    body = measure.subcircuit(CELLS, "site")
    assert body[0].startswith(".SUBCKT site ") and body[-1] == ".ENDS" and len(body) == 4
    assert measure.element_tokens(body, "xreset") == (2, body[2].split())


@pytest.mark.parametrize("netlist, name", [
    (CELLS, "bias"),
    (CELLS + CELLS, "site"),
    (CELLS.replace(".ENDS\n", ""), "site"),
    (CELLS.replace(".ENDS\n", ".subckt inner a b\n.ends\n.ENDS\n"), "site"),
])
def test_subcircuit_refuses(netlist, name):
    with pytest.raises(measure.MeasureError):
        measure.subcircuit(netlist, name)


@pytest.mark.parametrize("netlist", [
    CELLS.replace("xreset g", "xother g"),
    CELLS.replace("w=0.42 l=8\n", "w=0.42 l=8\nxreset g gate_reset VSS VSS x\n"),
    CELLS.replace("w=0.42 l=8\n", "w=0.42\n+ l=8\n"),
])
def test_element_tokens_refuses(netlist):
    with pytest.raises(measure.MeasureError):
        measure.element_tokens(measure.subcircuit(netlist, "site"), "xreset")


# signoff_inputs and run_ngspice

def test_signoff_inputs_needs_both_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(measure.MeasureError):
        measure.signoff_inputs()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    assert measure.signoff_inputs() == [str(header), str(header)]


def test_simulation_errors():
    log = "\n".join([
        "Warning: singular matrix:  check node vbad1#branch",
        "Error: The operating point could not be simulated successfully.",
        "op simulation(s) aborted",
        "No. of Data Rows : 321",
    ])
    assert measure.simulation_errors(log) == log.splitlines()[1:3]
    assert measure.simulation_errors("Note: Transient op finished successfully\n") == []


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(str(deck), str(tmp_path), "test")
    assert (tmp_path / "broken.log").is_file()


# worst

@pytest.mark.parametrize("figures", [
    {"xtalk_site0": -71.0, "xtalk_site4": -64.5},
    {"xtalk_site4": -64.5, "xtalk_site0": -71.0},
])
def test_worst_takes_the_highest_in_either_order(figures):
    assert measure.worst(figures) == ("xtalk_site4", -64.5)


@pytest.mark.parametrize("figures", [{}, {"a": -70.0, "b": float("nan")}])
def test_worst_refuses_empty_or_unfinite(figures):
    with pytest.raises(measure.MeasureError):
        measure.worst(figures)


# settle_time

@pytest.mark.parametrize("final, start", [(2e-6, 0.0), (-3.0, 5e-6)])
def test_settle_time_of_an_exponential(final, start):
    time = start + np.linspace(0, 100e-6, 20001)
    tau = 10e-6
    signal = final * (1 - np.exp(-(time - start) / tau))
    assert measure.settle_time(time, signal, 0.05) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_time_from_above():
    time = np.linspace(0, 100e-6, 20001)
    signal = 1 + 4 * np.exp(-time / 10e-6)
    assert measure.settle_time(time, signal, 0.05) == pytest.approx(10e-6 * math.log(80), rel=1e-3)


def test_settle_time_refuses_a_moving_end():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1 + time / 1e-6, 0.05)


# figures_from_log and read_columns

def test_figures_from_log():
    text = "noise\nxtalk_site0 = -7.1e+01\n  xtalk_site1 =  -65.5\nother = 3\n"
    assert measure.figures_from_log(text, ["xtalk_site0", "xtalk_site1"]) == {"xtalk_site0": -71.0, "xtalk_site1": -65.5}


@pytest.mark.parametrize("text", ["xtalk_site0 = -71\n", "xtalk_site0 = -71\nxtalk_site1 = 1.2.3\n"])
def test_figures_from_log_refuses_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.figures_from_log(text, ["xtalk_site0", "xtalk_site1"])


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1.0 2.0 1.0 5.0\n 2.0 3.0 2.0 6.0\n")
    scale, (first, second) = measure.read_columns(str(good), 2)
    assert list(scale) == [1.0, 2.0] and list(first) == [2.0, 3.0] and list(second) == [5.0, 6.0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1.0 2.0\n 2.0 x\n")
    for path, pairs in ((garbled, 1), (good, 1), (tmp_path / "missing.dat", 1)):
        with pytest.raises(measure.MeasureError):
            measure.read_columns(str(path), pairs)


# post scripts end to end

def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"benches.{module}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_noise_post_refers_through_the_gate_transfer(tmp_path):
    frequency = log_grid(1, 5e3)
    # 1 uV/rtHz at the output over a gate gain of 100 is 10 nV/rtHz at the gate
    np.savetxt(tmp_path / "noise_gate.dat", np.column_stack((frequency, np.full_like(frequency, 1e-6))))
    np.savetxt(tmp_path / "noise_electrode.dat", np.column_stack((frequency, np.full_like(frequency, 2e-6))))
    np.savetxt(tmp_path / "transfer.dat", np.column_stack((frequency, np.full_like(frequency, 100.0),
                                                          frequency, np.full_like(frequency, 50.0))))
    result = run_post("noise_post", tmp_path)
    assert result.returncode == 0, result.stdout
    figures = measure.figures_from_log(result.stdout, ["vn_eap_uv", "vn_lfp_uv", "vn_eap_electrode_uv"])
    assert figures["vn_eap_uv"] == pytest.approx(0.01 * math.sqrt(4700), rel=1e-3)
    assert figures["vn_lfp_uv"] == pytest.approx(0.01 * math.sqrt(299), rel=1e-3)
    assert figures["vn_eap_electrode_uv"] == pytest.approx(0.04 * math.sqrt(4700), rel=1e-3)


def test_noise_post_fails_without_its_files(tmp_path):
    result = run_post("noise_post", tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("Error:")


def channel_record(folder, gain, leak_db, drift):
    time = np.linspace(0, 12e-3, 6001)
    running = np.maximum(time - 1.2e-3, 0)
    leak = gain * 0.5e-3 * 10 ** (leak_db / 20)
    out = (1.1 + drift(time) + gain * 100e-6 * np.sin(2 * np.pi * 1e3 * running)
           + 20e-6 * np.sin(2 * np.pi * 2e3 * running) + leak * np.sin(2 * np.pi * 1.3e3 * running + 0.7))
    np.savetxt(folder / "channel.dat", np.column_stack((time, out)))


def test_channel_post_known_gain(tmp_path):
    channel_record(tmp_path, 100, -80, lambda time: 0.02 * time - 3 * time ** 2)
    result = run_post("channel_post", tmp_path)
    assert result.returncode == 0, result.stdout
    figures = measure.figures_from_log(result.stdout, ["gain_db", "other_db"])
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["other_db"] == pytest.approx(-80.0, abs=0.01)


def test_channel_post_reads_a_leak_through_the_settle_drift(tmp_path):
    channel_record(tmp_path, 50, -70, lambda time: 0.2e-3 * np.exp(-(time - 1e-3) / 5e-3))
    result = run_post("channel_post", tmp_path)
    assert result.returncode == 0, result.stdout
    figures = measure.figures_from_log(result.stdout, ["gain_db", "other_db"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert figures["other_db"] == pytest.approx(-70.0, abs=0.5)


def test_channel_post_fails_on_a_short_record(tmp_path):
    time = np.linspace(0, 10e-3, 5001)
    np.savetxt(tmp_path / "channel.dat", np.column_stack((time, np.full_like(time, 1.1))))
    result = run_post("channel_post", tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("Error:")


def test_xtalk_post_fails_on_a_missing_site(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"xtalk_site{site} = -70\n" for site in (0, 1, 2, 4, 5, 6)))
    result = run_post("xtalk_post", tmp_path)
    assert result.returncode != 0
    (tmp_path / "run.log").write_text("".join(f"xtalk_site{site} = {-70 - site}\n" for site in (0, 1, 2, 4, 5, 6, 7)))
    result = run_post("xtalk_post", tmp_path)
    assert "xtalk_db = -70.000" in result.stdout


# least, tian_loop_gain and margins

@pytest.mark.parametrize("figures", [
    {"amplifying": 72.0, "settling": 61.5},
    {"settling": 61.5, "amplifying": 72.0},
])
def test_least_takes_the_lowest_in_either_order(figures):
    assert measure.least(figures) == ("settling", 61.5)


@pytest.mark.parametrize("gain, ratio", [(10.0, 1.0), (10.0, 3.0), (0.0, 1.0), (200.0, 0.05)])
def test_tian_recovers_a_resistive_loop(gain, ratio):
    # amplifier input: R_a to ground; return side: -gain x v_input behind R_b; ratio = R_a / R_b
    v_input = np.array([1 / (1 / ratio + 1 + gain)])
    v_return = v_input - 1
    i_input = np.array([1 / (1 + (1 + gain) * ratio)])
    loop_gain = measure.tian_loop_gain(v_input, v_return, i_input)
    assert loop_gain[0] == pytest.approx(gain * ratio / (1 + ratio))


def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    frequency = log_grid(10, 1e9, 40)
    dc_gain, first, second = 1000.0, 1e3, 2e6
    crossover, phase_margin, gain_margin = measure.margins(frequency, two_pole_loop(frequency, dc_gain, first, second))
    # exact unity crossing by bisection on the analytic loop
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole_loop(middle, dc_gain, first, second)) > 1 else (low, middle)
    expected_phase = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    assert crossover == pytest.approx(low, rel=1e-3)
    assert phase_margin == pytest.approx(expected_phase, abs=0.2)
    assert gain_margin is None


def test_margins_gain_margin_of_a_three_pole_loop():
    frequency = log_grid(10, 1e9, 80)
    s = 1j * frequency
    pole = 1e5
    loop_gain = 2.0 / (1 + s / pole) ** 3
    # phase -180 where each pole gives 60 degrees: f = pole x tan(60); |T| there is 2/8
    _, _, gain_margin = measure.margins(frequency, loop_gain)
    assert gain_margin == pytest.approx(-20 * math.log10(2.0 / 8), abs=0.05)


def test_margins_refuse_a_loop_that_never_crosses():
    frequency = log_grid(10, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.margins(frequency, np.full(frequency.shape, 10.0 + 0j))


@pytest.mark.parametrize("turns", [0, 1, -1])
def test_margins_count_the_phase_in_one_turn_below_zero(turns):
    frequency = log_grid(10, 1e9, 40)
    loop_gain = two_pole_loop(frequency, 1000.0, 1e3, 2e6) * np.exp(2j * np.pi * turns * np.minimum(frequency / 1e3, 1))
    _, reference, _ = measure.margins(frequency, two_pole_loop(frequency, 1000.0, 1e3, 2e6))
    _, phase_margin, _ = measure.margins(frequency, loop_gain)
    assert phase_margin == pytest.approx(reference, abs=0.5)


def test_margins_report_a_negative_margin():
    frequency = log_grid(10, 1e9, 80)
    s = 1j * frequency
    loop_gain = 100.0 / (1 + s / 1e3) ** 3
    _, phase_margin, _ = measure.margins(frequency, loop_gain)
    assert phase_margin < 0


# harmonic_distortion

def test_harmonic_distortion_known_answer():
    assert measure.harmonic_distortion([2.0, 0.03, 0.04]) == pytest.approx(0.025, rel=1e-12)


def test_harmonic_distortion_of_a_clipped_sine():
    time = np.linspace(0, 4e-3, 40001)
    clipped = np.clip(np.sin(2 * np.pi * 1e3 * time), -0.8, 0.8)
    amplitudes = measure.tone_amplitudes(time, clipped, 1e3 * np.arange(1, 8), 0, 4e-3, order=0)

    # compare with the FFT over four whole periods, where the clipped sine has odd harmonics only
    spectrum = np.abs(np.fft.rfft(clipped[:40000])) / 20000
    expected = math.sqrt(sum(spectrum[4 * k] ** 2 for k in range(2, 8))) / spectrum[4]
    assert amplitudes[1] < 1e-6 and amplitudes[3] < 1e-6
    assert measure.harmonic_distortion(amplitudes) == pytest.approx(expected, rel=1e-6)
    assert 0.08 < expected < 0.1


@pytest.mark.parametrize("amplitudes", [[1.0], [0.0, 0.1], [1.0, -0.1], [1.0, float("nan")], [[1.0, 0.1]]])
def test_harmonic_distortion_refuses_bad_amplitudes(amplitudes):
    with pytest.raises(measure.MeasureError):
        measure.harmonic_distortion(amplitudes)


# level_at

def test_level_at_interpolates_in_log_log():
    levels = [1e-3, 2e-3, 4e-3]
    values = [0.001, 0.004, 0.016]
    assert measure.level_at(levels, values, 0.008) == pytest.approx(2e-3 * math.sqrt(2), rel=1e-9)


def test_level_at_takes_the_first_crossing():
    levels = [1e-3, 2e-3, 3e-3, 4e-3]
    assert measure.level_at(levels, [0.005, 0.02, 0.005, 0.02], 0.01) == pytest.approx(
        measure.level_at(levels[:2], [0.005, 0.02], 0.01))
    assert measure.level_at(levels, [0.005, 0.008, 0.02, 0.005], 0.01) > 2e-3


@pytest.mark.parametrize("levels, values", [
    ([1e-3, 2e-3], [0.001, 0.002]),
    ([1e-3, 2e-3], [0.02, 0.03]),
    ([2e-3, 1e-3], [0.001, 0.02]),
    ([1e-3], [0.02]),
    ([1e-3, 2e-3], [0.001, float("nan")]),
    ([1e-3, 2e-3], [0.001, -0.02]),
    ([1e-3, 2e-3, 3e-3], [0.001, 0.02]),
])
def test_level_at_refuses_bad_input(levels, values):
    with pytest.raises(measure.MeasureError):
        measure.level_at(levels, values, 0.01)
