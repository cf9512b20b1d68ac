import math

import numpy as np
import pytest

import measure
from benches import scan_post

VDD = 1.8
VCM = 1.1
STEP = 1e-6
SETTLE_TIME = 10e-6
WAIT = 300e-6
RECORD = 2e-3
FIRST_BREAK = 125e-6


def scan_record(gain_db=40.0, leaks=None, burst=None, rail=-0.7, order=None):
    """A scan record as the bench writes it: eight visits, each window with its own site's tone.

    leaks maps a window's site to (other site, level in dB against the own tone). burst is (site, other
    site, length) and adds a large tone of the other site from the fall of settle for that long.
    """
    leaks = leaks or {}
    order = order or list(range(8))
    visit = SETTLE_TIME + WAIT + RECORD
    time = np.arange(0, FIRST_BREAK + 8 * visit + 20e-6, STEP)
    out = np.full_like(time, VCM)
    valid = np.zeros_like(time)
    settle = np.full_like(time, VDD)
    bits = [np.zeros_like(time) for _ in range(3)]
    gain = 10 ** (gain_db / 20)

    for number, site in enumerate(order):
        brk = FIRST_BREAK + number * visit
        fall = brk + SETTLE_TIME
        start = fall + WAIT
        stop = start + RECORD
        inside = (time >= brk) & (time < stop)
        for weight, bit in enumerate(bits):
            bit[inside] = VDD * ((site >> weight) & 1)
        settle[(time >= fall) & (time < stop)] = 0
        valid[(time >= start) & (time < stop)] = VDD
        during = (time >= fall) & (time < stop)
        out[during] += gain * scan_post.TONE * np.sin(2 * math.pi * scan_post.FREQUENCIES[site] * time[during])
        if site in leaks:
            other, level_db = leaks[site]
            amplitude = gain * scan_post.TONE * 10 ** (level_db / 20)
            out[during] += amplitude * np.cos(2 * math.pi * scan_post.FREQUENCIES[other] * time[during])
        if burst and burst[0] == site:
            short = (time >= fall) & (time < fall + burst[2])
            out[short] += 0.05 * np.sin(2 * math.pi * scan_post.FREQUENCIES[burst[1]] * time[short])
        if site == scan_post.SATURATED:
            out[during] = VCM + rail
    return time, [out, valid, bits[0], bits[1], bits[2], settle, np.full_like(time, VCM), np.full_like(time, VDD)]


def write_record(folder, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "scan.dat", data, fmt="%.12g")


def run_main(tmp_path, monkeypatch, capsys, record):
    write_record(tmp_path, *record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    scan_post.main()
    return measure.figures_from_log(capsys.readouterr().out, ["scan_gain_db", "scan_other_db", "scan_wait_us"])


# crossings and windows

def test_crossings_interpolates_rise_and_fall():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    level = [0.0, 0.0, 2.0, 2.0, 0.0]
    assert scan_post.crossings(time, level, 0.5) == [(1.25, 1), (3.75, -1)]


@pytest.mark.parametrize("time, level", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0], [0.0]),
])
def test_crossings_refuses(time, level):
    with pytest.raises(measure.MeasureError):
        scan_post.crossings(time, level, 0.5)


def test_windows_pairs_rises_with_falls_and_drops_an_open_one():
    time = np.arange(10.0)
    valid = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 1], dtype=float)
    found = scan_post.windows(time, valid, 0.5)
    assert [(round(start, 2), round(stop, 2)) for start, stop in found] == [(0.5, 2.5), (4.5, 7.5)]


def test_windows_refuses_valid_high_at_the_start():
    with pytest.raises(measure.MeasureError):
        scan_post.windows(np.arange(4.0), np.array([1.0, 1.0, 0.0, 0.0]), 0.5)


def test_site_at_reads_bit_zero_first():
    time = np.arange(3.0)
    bits = (np.array([1.8, 1.8, 0.0]), np.zeros(3), np.array([1.8, 1.8, 1.8]))
    assert scan_post.site_at(time, bits, 0.5, 0.9) == 5
    assert scan_post.site_at(time, bits, 2.0, 0.9) == 4


def test_last_fall_before_takes_the_latest():
    time = np.arange(10.0)
    settle = np.array([1, 0, 0, 1, 1, 0, 0, 0, 1, 1], dtype=float)
    assert scan_post.last_fall_before(time, settle, 7.0, 0.5) == pytest.approx(4.5)
    with pytest.raises(measure.MeasureError):
        scan_post.last_fall_before(time, settle, 0.4, 0.5)


# leak, farthest and shortest_wait

def test_leak_known_answer():
    time = np.arange(0, 2e-3, 1e-6)
    out = 1.1 + 0.01 * np.sin(2 * math.pi * 2e3 * time) + 20e-6 * np.cos(2 * math.pi * 3.5e3 * time)
    gain_db, other_db = scan_post.leak(time, out, 2, 0, 2e-3 - 1e-6)
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert other_db == pytest.approx(20 * math.log10(20e-6 / 0.01), abs=0.05)


@pytest.mark.parametrize("gains, expected", [
    ([39.0, 41.5], 41.5),
    ([41.5, 39.0], 41.5),
    ([40.5, 38.9], 38.9),
    ([38.9, 40.5], 38.9),
])
def test_farthest_in_both_orders(gains, expected):
    assert scan_post.farthest(gains, 40.0) == expected


@pytest.mark.parametrize("gains", [[], [40.0, math.nan]])
def test_farthest_refuses(gains):
    with pytest.raises(measure.MeasureError):
        scan_post.farthest(gains, 40.0)


@pytest.mark.parametrize("leaks, expected", [
    ([-50, -61, -59, -65], 30),
    ([-50, -61, -62, -65], 10),
    ([-70, -61, -62, -65], 0),
    ([-70, -61, -62, -55], None),
])
def test_shortest_wait_needs_every_longer_wait_to_hold(leaks, expected):
    assert scan_post.shortest_wait([0, 10, 20, 30], leaks, -60) == expected


@pytest.mark.parametrize("candidates, leaks", [
    ([0, 10], [-70]),
    ([], []),
    ([10, 0], [-70, -70]),
    ([0, 10], [-70, math.inf]),
])
def test_shortest_wait_refuses(candidates, leaks):
    with pytest.raises(measure.MeasureError):
        scan_post.shortest_wait(candidates, leaks, -60)


# the whole script on synthetic records

def test_main_known_answers(tmp_path, monkeypatch, capsys):
    record = scan_record(gain_db=40.3, leaks={4: (2, -72.0), 6: (1, -80.0)}, burst=(1, 5, 100e-6))
    figures = run_main(tmp_path, monkeypatch, capsys, record)
    assert figures["scan_gain_db"] == pytest.approx(40.3, abs=0.01)
    assert figures["scan_other_db"] == pytest.approx(-72.0, abs=0.2)
    assert figures["scan_wait_us"] == 100


def test_main_catches_a_low_gain(tmp_path, monkeypatch, capsys):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record(gain_db=40.3 - 6.02))
    assert figures["scan_gain_db"] == pytest.approx(34.28, abs=0.01)


def test_main_refuses_a_visit_that_stays_off_the_rail(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *scan_record(rail=-0.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        scan_post.main()


def test_main_refuses_sites_out_of_order(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *scan_record(order=[0, 1, 2, 4, 3, 5, 6, 7]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        scan_post.main()


def test_main_refuses_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        scan_post.main()
    (tmp_path / "scan.dat").write_text("0 1.1 0 0\n1e-6 nan 0 0\n")
    with pytest.raises(measure.MeasureError):
        scan_post.main()


# refitted wait

def test_refitted_wait_takes_the_worst_window_at_each_wait():
    windows = [(400e-6, 2.4e-3), (3.0e-3, 5.0e-3)]
    falls = [0.0, 2.7e-3]

    # window 0 clears at 100 us after its fall, window 1 only at 250 us
    def other_db(index, start, stop):
        clear = (100e-6, 250e-6)[index]
        return -70.0 if start - falls[index] >= clear - 1e-9 else -50.0

    wait, least = scan_post.refitted_wait(windows, falls, other_db)
    assert wait == pytest.approx(300e-6)
    assert least == pytest.approx(250e-6)


def test_refitted_wait_needs_a_fall_for_each_window():
    with pytest.raises(measure.MeasureError):
        scan_post.refitted_wait([(400e-6, 2.4e-3)], [], lambda index, start, stop: -70.0)


def test_last_edge_before_takes_the_latest_rise():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    settle = [1.0, 0.0, 1.0, 1.0, 0.0, 1.0, 1.0]
    assert scan_post.last_edge_before(time, settle, 5.9, 0.5, 1) == pytest.approx(4.5)
    with pytest.raises(measure.MeasureError, match="rise"):
        scan_post.last_edge_before(time, settle, 1.2, 0.5, 1)
