"""Tests of the column's step crosstalk measurement"""

import math

import numpy as np
import pytest

import measure
from benches import col_step_post


def record(amplitude, drift=5e-3):
    time = np.arange(0, 3.001e-3, 1e-6)
    out = 1.0 + drift * np.exp(-time / 0.1) + amplitude * np.sin(2 * math.pi * 1e3 * time + 0.4)
    return time, out


def test_known_answer():
    print("a 5 uV tone at the output against a gain of 100 for 0.5 mV is -80 dB")
    time, out = record(5e-6)
    assert col_step_post.crosstalk_db(time, out, 100.0) == pytest.approx(-80.0, abs=0.01)


def test_gain_enters_in_its_own_direction():
    print("twice the gain reads 6 dB lower, twice the tone 6 dB higher")
    time, out = record(5e-6)
    base = col_step_post.crosstalk_db(time, out, 100.0)
    assert col_step_post.crosstalk_db(time, out, 200.0) == pytest.approx(base - 6.02, abs=0.01)
    time, out = record(10e-6)
    assert col_step_post.crosstalk_db(time, out, 100.0) == pytest.approx(base + 6.02, abs=0.01)


@pytest.mark.parametrize("gain", [0.0, -100.0, float("nan")])
def test_refuses_a_gain_that_is_not_above_zero(gain):
    time, out = record(5e-6)
    with pytest.raises(measure.MeasureError):
        col_step_post.crosstalk_db(time, out, gain)


def test_refuses_a_record_short_of_the_window():
    time, out = record(5e-6)
    with pytest.raises(measure.MeasureError):
        col_step_post.crosstalk_db(time[time < 2e-3], out[time < 2e-3], 100.0)


def test_refuses_a_garbled_record():
    time, out = record(5e-6)
    out[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        col_step_post.crosstalk_db(time, out, 100.0)
