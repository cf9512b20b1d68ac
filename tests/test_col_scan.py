import math

import numpy as np
import pytest

import measure
from benches import col_scan_full, col_scan_post, scan_post

VDD = 1.8
VCM = 1.1
STEP = 1e-6
SETTLE_TIME = 10e-6
WAIT = 400e-6
RECORD = 1e-3
FIRST_BREAK = 125e-6
FREQUENCIES = (2e3, 3e3, 4e3, 5e3)


def scan_record(visits=3, gain_db=40.0, gains=None, leak=None, rail=-0.6, currents=None, residual=None):
    """A column scan record as the deck writes it, its columns in col_scan_post.COLUMNS order.

    gains maps a visit to its own gain in dB, leak is (visit, tone index, level in dB against the own tone),
    currents maps a visit to its supply current in A, and residual is (amplitude, time constant) of a decay
    added from the break of visit 1.
    """
    gains = gains or {}
    currents = currents or {}
    visit = SETTLE_TIME + WAIT + RECORD
    time = np.arange(0, FIRST_BREAK + visits * visit + 20e-6, STEP)
    columns = {name: np.zeros_like(time) for name in col_scan_post.COLUMNS}
    columns["out"][:] = VCM
    columns["settle"][:] = VDD
    columns["vcm"][:] = VCM
    columns["vdd"][:] = VDD
    columns["idd"][:] = -100e-6
    columns["v1"][:] = VCM

    for number in range(visits):
        site = number % 64
        brk = FIRST_BREAK + number * visit
        fall = brk + SETTLE_TIME
        start = fall + WAIT
        stop = start + RECORD
        inside = (time >= brk) & (time < stop)
        for bit in range(6):
            columns[f"site{bit}"][inside] = VDD * ((site >> bit) & 1)
        columns["settle"][(time >= fall) & (time < stop)] = 0
        columns["valid"][(time >= start) & (time < stop)] = VDD
        columns["idd"][inside] = -currents.get(number, 100e-6)
        during = (time >= fall) & (time < stop)
        gain = 10 ** (gains.get(number, gain_db) / 20)
        own = FREQUENCIES[site % len(FREQUENCIES)]
        columns["out"][during] += gain * scan_post.TONE * np.sin(2 * math.pi * own * time[during])
        if leak and leak[0] == number:
            level = gain * scan_post.TONE * 10 ** (leak[2] / 20)
            columns["out"][during] += level * np.cos(2 * math.pi * FREQUENCIES[leak[1]] * time[during])
        if number == col_scan_post.SATURATED:
            columns["out"][during] = VCM + rail
            columns["v1"][during] = VCM + rail
        if residual and number == 1:
            after = time >= brk
            columns["out"][inside & after] += residual[0] * np.exp(-(time[inside & after] - brk) / residual[1])
    return time, [columns[name] for name in col_scan_post.COLUMNS]


def write_run(folder, time, columns, visits=3, gates=None, header=True):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "col_scan.dat", data, fmt="%.12g")
    (folder / "schedule.dat").write_text(f"{visits} 0.0004 0.001 2000 1000 4\n")
    gates = gates or {}
    lines = []
    for number in range(1, visits):
        make = FIRST_BREAK + number * (SETTLE_TIME + WAIT + RECORD) + 1e-7
        lines.append(f"{number} {number % 64} {make:.8g} {gates.get(number, -2.5)} 1410.2")
    (folder / "gates.dat").write_text("\n".join(lines) + "\n")
    if header:
        (folder / "run.sp").write_text("* run at tt\n.include /kit/models.spice\n.temp 27\n.include cells.spice\nxdut\n")
        (folder / "cells.spice").write_text(".subckt lpf in out\n.ends\n")


def run_main(tmp_path, monkeypatch, capsys, record, model=None, **options):
    write_run(tmp_path, *record, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(col_scan_post, "model_residuals",
                        model or (lambda folder, start, delays: [-0.3 * math.exp(-delay / 60e-6) for delay in delays]))
    col_scan_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# schedule and gate files

def test_read_schedule(tmp_path):
    path = tmp_path / "schedule.dat"
    path.write_text("65 0.0004 0.002 1000 500 8\n")
    schedule = col_scan_post.read_schedule(str(path))
    assert schedule["visits"] == 65 and schedule["record"] == 2e-3
    assert schedule["frequencies"] == (1000, 1500, 2000, 2500, 3000, 3500, 4000, 4500)


@pytest.mark.parametrize("text", ["3 0.0004 0.001 2000 1000", "3 0.0004 0.001 2k 1000 4", "3 0.0004 0.001 2000 inf 4",
                                  "2.5 0.0004 0.001 2000 1000 4", "3 0 0.001 2000 1000 4", ""])
def test_read_schedule_rejects_garbled(tmp_path, text):
    path = tmp_path / "schedule.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        col_scan_post.read_schedule(str(path))


def test_read_schedule_needs_the_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        col_scan_post.read_schedule(str(tmp_path / "schedule.dat"))


def test_read_gates(tmp_path):
    path = tmp_path / "gates.dat"
    path.write_text("1 1 0.00153515 -2.5 1410.2\n2 2 0.00294525 3.25 -1\n")
    rows = col_scan_post.read_gates(str(path), 3)
    assert [row[3] for row in rows] == [-2.5, 3.25]
    assert rows[1][4] == -1


def test_read_gates_wraps_to_site_0(tmp_path):
    path = tmp_path / "gates.dat"
    path.write_text("".join(f"{number} {number % 64} 0.001 -2.5 -1\n" for number in range(1, 65)))
    assert col_scan_post.read_gates(str(path), 65)[-1][:2] == (64, 0)


@pytest.mark.parametrize("text", ["2 2 0.0029 -2.5 1410\n", "1 1 0.0015 -2.5 1410\n2 3 0.0029 -2.5 1410\n",
                                  "1 1 0.0015 -2.5\n2 2 0.0029 -2.5 1410\n", "1 1 0.0015 nan 1410\n2 2 0.0029 -2.5 1410\n",
                                  "1 1 0.0015 -2.5 1410\n2 2 0.0029 x 1410\n", ""])
def test_read_gates_rejects_garbled(tmp_path, text):
    path = tmp_path / "gates.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        col_scan_post.read_gates(str(path), 3)


# fits and residuals

def test_settled_fit_extrapolates_offset_and_tones():
    time = np.arange(0, 2e-3, 1e-6)
    out = 1.1 + 4e-3 + 10e-3 * np.sin(2 * math.pi * 3e3 * time) + 1e-3 * np.cos(2 * math.pi * 2e3 * time)
    fit = col_scan_post.settled_fit(time, out, FREQUENCIES, 1e-3, 2e-3)
    at = 0.3e-3
    expected = 1.1 + 4e-3 + 10e-3 * math.sin(2 * math.pi * 3e3 * at) + 1e-3 * math.cos(2 * math.pi * 2e3 * at)
    assert fit(at)[0] == pytest.approx(expected, abs=1e-7)


def test_settled_fit_needs_samples():
    time = np.arange(0, 1e-3, 1e-4)
    with pytest.raises(measure.MeasureError):
        col_scan_post.settled_fit(time, np.zeros_like(time), FREQUENCIES, 0.5e-3, 0.9e-3)


def test_residuals_read_the_decay_without_the_tone():
    time = np.arange(0, 2e-3, 1e-6)
    decay = -0.4 * np.exp(-time / 50e-6)
    out = 1.1 + 10e-3 * np.sin(2 * math.pi * 3e3 * time) + decay
    fit = col_scan_post.settled_fit(time, out, FREQUENCIES, 1e-3, 2e-3)
    found = col_scan_post.residuals(time, out, fit, 0.0, (50e-6, 150e-6))
    assert found[0] == pytest.approx(-0.4 * math.exp(-1), abs=1e-5)
    assert found[1] == pytest.approx(-0.4 * math.exp(-3), abs=1e-5)


@pytest.mark.parametrize("transistor, model, expected", [(-0.1, -0.05, 6.0206), (0.05, 0.1, -6.0206),
                                                         (-0.08, -0.08, 0.0)])
def test_difference_db(transistor, model, expected):
    assert col_scan_post.difference_db(transistor, model) == pytest.approx(expected, abs=1e-4)


def test_difference_db_of_opposite_signs_is_none():
    assert col_scan_post.difference_db(0.002, -0.001) is None
    assert col_scan_post.difference_db(-0.002, 0.001) is None


@pytest.mark.parametrize("transistor, model", [(0.0, 0.1), (0.1, 0.0), (math.nan, 0.1), (0.1, math.inf)])
def test_difference_db_rejects_unusable(transistor, model):
    with pytest.raises(measure.MeasureError):
        col_scan_post.difference_db(transistor, model)


def test_supply_current_is_drawn_current():
    time = np.arange(0, 1e-3, 1e-6)
    idd = np.full_like(time, -107e-6)
    assert col_scan_post.supply_current(time, idd, 0.2e-3, 0.8e-3) == pytest.approx(107e-6)


def test_supply_current_needs_samples():
    time = np.arange(0, 1e-3, 1e-4)
    with pytest.raises(measure.MeasureError):
        col_scan_post.supply_current(time, np.zeros_like(time), 0.51e-3, 0.52e-3)


# header for the model's block deck

def test_corner_header(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.include /kit/models.spice\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    path = col_scan_post.corner_header(str(deck), str(tmp_path / "header.spice"))
    assert open(path).read() == "* run at tt\n.include /kit/models.spice\n.temp 27\n.param vdd=1.8\n"


@pytest.mark.parametrize("text", ["* run\n.include /kit/models.spice\n.temp 27\nx1 a b c\n",
                                  "* run\n.temp 27\n.include cells.spice\n", "* run\n.include /kit/m.spice\n.include cells.spice\n"])
def test_corner_header_rejects_other_decks(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(measure.MeasureError):
        col_scan_post.corner_header(str(deck), str(tmp_path / "header.spice"))


def test_model_residuals_keep_the_order_and_take_the_rest(tmp_path, monkeypatch):
    write_run(tmp_path, *scan_record())
    seen = {}

    def fake_residual(parameters, v1, out, times):
        seen["times"] = list(times)
        return np.array([-1.0 + 100 * time for time in times])

    monkeypatch.setattr(col_scan_post.residual, "measure_filter", lambda folder, header, netlist: "filter")
    monkeypatch.setattr(col_scan_post.residual, "residual", fake_residual)
    found = col_scan_post.model_residuals(str(tmp_path), (0.5, 0.5), [160e-6, 60e-6, 0.0, 60e-6])
    assert seen["times"] == [0.0, 60e-6, 160e-6, col_scan_post.REST_TIME]
    rest = -1.0 + 100 * col_scan_post.REST_TIME
    assert found == pytest.approx([-1.0 + 0.016 - rest, -1.0 + 0.006 - rest, -1.0 - rest, -1.0 + 0.006 - rest])


def test_model_residuals_need_the_run_deck(tmp_path):
    with pytest.raises(measure.MeasureError):
        col_scan_post.model_residuals(str(tmp_path), (0.5, 0.5), [60e-6])


def test_main_writes_the_curves(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, capsys, scan_record(residual=(-0.4, 40e-6)))
    lines = (tmp_path / "residual_curves.csv").read_text().splitlines()
    assert lines[0] == "time_us,transistor_mv,model_mv"
    assert len(lines) == 1 + round(col_scan_post.CURVE_TIME / col_scan_post.CURVE_STEP)
    first = [float(value) for value in lines[1].split(",")]
    assert first[0] == 0 and first[2] == pytest.approx(-300.0)


# whole runs

def test_main_reads_a_clean_scan(tmp_path, monkeypatch, capsys):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record())
    assert figures["scan_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["scan_other_db"] < -80
    assert figures["scan_gate_mv"] == pytest.approx(2.5)
    assert figures["scan_idd_ua"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("gains, expected", [({1: 41.0, 2: 38.5}, 38.5), ({1: 38.5, 2: 41.0}, 38.5),
                                             ({1: 41.6, 2: 39.0}, 41.6)])
def test_main_takes_the_gain_farthest_from_40(tmp_path, monkeypatch, capsys, gains, expected):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record(gains=gains))
    assert figures["scan_gain_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("visit", [1, 2])
def test_main_finds_a_leak_in_either_window(tmp_path, monkeypatch, capsys, visit):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record(leak=(visit, 0 if visit == 1 else 3, -55.0)))
    assert figures["scan_other_db"] == pytest.approx(-55.0, abs=0.2)


@pytest.mark.parametrize("gates, expected", [({1: -3.0, 2: 2.0}, 3.0), ({1: 2.0, 2: -3.0}, 3.0), ({1: 12.5, 2: -1.0}, 12.5)])
def test_main_takes_the_largest_gate_offset(tmp_path, monkeypatch, capsys, gates, expected):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record(), gates=gates)
    assert figures["scan_gate_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("currents, expected", [({1: 107e-6, 2: 180e-6}, 180.0), ({1: 180e-6, 2: 107e-6}, 180.0)])
def test_main_takes_the_largest_supply_current(tmp_path, monkeypatch, capsys, currents, expected):
    figures = run_main(tmp_path, monkeypatch, capsys, scan_record(currents=currents))
    assert figures["scan_idd_ua"] == pytest.approx(expected, abs=0.01)


def test_main_compares_the_residual_with_the_model(tmp_path, monkeypatch, capsys):
    record = scan_record(residual=(-0.4, 40e-6))
    model = lambda folder, start, delays: [-0.2 * math.exp(-delay / 40e-6) for delay in delays]
    figures = run_main(tmp_path, monkeypatch, capsys, record, model=model)
    # The record's edges fall between its 1 us samples, which moves the decay by about 1 %.
    assert figures["scan_residual_50us_mv"] == pytest.approx(-400 * math.exp(-60 / 40), rel=0.02)
    assert figures["scan_residual_err_db"] == pytest.approx(6.0206, abs=0.15)


def test_main_gives_no_difference_for_opposite_signs(tmp_path, monkeypatch, capsys):
    record = scan_record(residual=(-0.4, 40e-6))
    figures = run_main(tmp_path, monkeypatch, capsys, record, model=lambda folder, start, delays: [0.01, 0.001] + [0.0] * (len(delays) - 2))
    assert "scan_residual_50us_mv" in figures
    assert "scan_residual_err_db" not in figures


def test_main_needs_the_rail(tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError, match="rail"):
        run_main(tmp_path, monkeypatch, capsys, scan_record(rail=-0.2))


def test_main_needs_every_visit(tmp_path, monkeypatch, capsys):
    time, columns = scan_record()
    columns[col_scan_post.COLUMNS.index("valid")][time > 3.0e-3] = 0
    with pytest.raises(measure.MeasureError):
        run_main(tmp_path, monkeypatch, capsys, (time, columns))


def test_main_needs_the_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "schedule.dat").write_text("3 0.0004 0.001 2000 1000 4\n")
    with pytest.raises(measure.MeasureError):
        col_scan_post.main()


# full scan summary

VISIT_LINE = ("scan: visit 7 site 7 from 17.000 ms, gain 40.123 dB, largest other tone -83.5 dB, gate -2.13 mV, "
              "enabled 1410 us ahead, 101.0 uA")


def test_read_post():
    visits, figures = col_scan_full.read_post(
        "scan: visit 0 ends -0.491 V from vcm\n" + VISIT_LINE + "\nscan_gain_db = 40.1225\nscan_wait_us = 270\n")
    assert visits == [{"visit": 7, "site": 7, "start_ms": 17.0, "gain_db": 40.123, "other_db": -83.5,
                       "gate_mv": -2.13, "idd_ua": 101.0}]
    assert figures == {"scan_gain_db": 40.1225, "scan_wait_us": 270.0}


@pytest.mark.parametrize("text", ["scan: visit 7 site 7 from 17.000 ms, gain x dB\n", "scan_gain_db = 40.1\n", ""])
def test_read_post_rejects_garbled(text):
    with pytest.raises(measure.MeasureError):
        col_scan_full.read_post(text)


@pytest.mark.parametrize("changes, expected", [({}, []), ({"gain_db": 37.9}, ["gain_db"]), ({"gain_db": 42.1}, ["gain_db"]),
                                               ({"other_db": -59.0}, ["other_db"]), ({"gate_mv": -10.5}, ["gate_mv"]),
                                               ({"gate_mv": 10.5}, ["gate_mv"])])
def test_misses(changes, expected):
    row = {"gain_db": 40.0, "other_db": -80.0, "gate_mv": -2.0}
    row.update(changes)
    assert col_scan_full.misses(row) == expected


def test_revisit_period():
    assert col_scan_full.revisit_ms(250, 1.0) == pytest.approx(64 * 1.2601)
    assert col_scan_full.revisit_ms(300, 2.0) == pytest.approx(64 * 2.3101)


def test_config_text_keeps_the_corners_and_adds_the_bench():
    source = ('kind = "models"\n\n[[corner]]\nname = "tt"\n\n[library]\nschematic = "cells/{cell}.spice"\n\n'
              '[[bench]]\nname = "ac"\n')
    text = col_scan_full.config_text(source)
    assert '[[corner]]\nname = "tt"' in text and 'name = "ac"' not in text
    assert f'schematic = "{col_scan_full.ROOT}/cells/' in text and 'name = "scan_full"' in text


def test_config_text_needs_corners():
    with pytest.raises(measure.MeasureError):
        col_scan_full.config_text('kind = "models"\n[[bench]]\nname = "ac"\n')


def test_summary_lists_failures_and_misses():
    visits, figures = col_scan_full.read_post(VISIT_LINE.replace("-83.5", "-58.0") + "\nscan_wait_us = 270\n")
    text = col_scan_full.summary({"tt": (visits, figures)}, {"ff_hot": "the post log has no visit lines"})
    assert "The run at ff_hot failed: the post log has no visit lines" in text
    assert "(miss)" in text and "     - 7" in text
