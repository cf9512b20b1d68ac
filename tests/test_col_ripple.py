"""Tests of the column's ripple record"""

import os

import pytest

import measure
from benches import col_ripple_full

POST = """ripple: a line that is no figure
ripple_gain_db = 40.2210
ripple_shift_signed_mv = -12.5000
ripple_shift_mv = 12.5000
ripple_walk_signed_mv_ms = 0.04000
ripple_walk_mv_ms = 0.04000
ripple_inband_uv = 0.00300
"""


def test_reads_every_figure():
    figures = col_ripple_full.read_post(POST)
    assert figures["ripple_shift_signed_mv"] == -12.5 and figures["ripple_inband_uv"] == 0.003


def test_misses_each_limit_on_its_own():
    figures = col_ripple_full.read_post(POST)
    assert col_ripple_full.misses(figures) == []
    for name, value in (("ripple_shift_mv", 40.5), ("ripple_walk_mv_ms", 2.1), ("ripple_inband_uv", 1.2)):
        changed = dict(figures, **{name: value})
        assert col_ripple_full.misses(changed) == [name]


def test_refuses_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        col_ripple_full.read_post(POST.replace("ripple_walk_mv_ms = 0.04000\n", ""))


@pytest.mark.parametrize("value", ["nan", "fast"])
def test_refuses_a_garbled_figure(value):
    with pytest.raises(measure.MeasureError):
        col_ripple_full.read_post(POST.replace("= 0.00300", f"= {value}"))


def test_summary_lists_failures_and_misses():
    figures = dict(col_ripple_full.read_post(POST), ripple_shift_mv=45.0, ripple_shift_signed_mv=45.0)
    text = col_ripple_full.summary({("tt", "0.8u"): figures}, {("ff_hot", "0.3u"): "no post log"})
    assert "The run at ff_hot with settle 0.2 us after a falling edge failed: no post log" in text
    assert "     - +45.00" in text and "     - ripple_shift_mv" in text


def test_run_folder_needs_exactly_one(tmp_path):
    with pytest.raises(measure.MeasureError):
        col_ripple_full.run_folder(str(tmp_path), "tt", "0.8u")
    folder = tmp_path / "spec" / col_ripple_full.BENCH / "tt_square_delay_0.8u"
    folder.mkdir(parents=True)
    assert col_ripple_full.run_folder(str(tmp_path), "tt", "0.8u") == str(folder)
    assert os.path.isdir(col_ripple_full.run_folder(str(tmp_path), "tt", "0.8u"))
