"""Tests of the supply ripple measurement"""

import math

import numpy as np
import pytest

import measure
from benches import ripple_post

MAKE = 10e-6
STOP = 5.12e-3
GAIN = 100.0


def run(extra=None, square=False, step=0.2e-6):
    """Output of one run: vcm, the 1 kHz tone at a gain of 100, and on the square run an added signal and
    a feedthrough at the square's 1 MHz."""
    time = np.arange(0, STOP + step / 2, step)
    out = 1.1 + GAIN * 100e-6 * np.sin(2 * math.pi * 1e3 * time + 0.3)
    if square:
        out = out + 2e-3 * np.sin(2 * math.pi * 1e6 * time + 0.1)
        if extra is not None:
            out = out + extra(time)
    return time, out


def figures(extra):
    return ripple_post.figures(run(), run(extra, square=True), MAKE)


def test_constant_shift():
    print("a 12 mV step reads as 12 mV of shift, no walk and no in-band content")
    shift, walk, inband, gain_db = figures(lambda t: 12e-3 + 0 * t)
    assert shift == pytest.approx(12.0, abs=1e-3)
    assert walk == pytest.approx(0.0, abs=1e-4)
    assert inband == pytest.approx(0.0, abs=1e-3)
    assert gain_db == pytest.approx(40.0, abs=1e-3)


def test_walk_sign_and_rate():
    print("out falling at 3 mV/ms reads -3 mV/ms, with the mean of the last millisecond as its shift")
    shift, walk, _, _ = figures(lambda t: -3.0 * t)
    assert walk == pytest.approx(-3.0, rel=1e-3)
    assert shift == pytest.approx(-3.0 * (STOP - 0.5e-3) * 1e3, rel=1e-3)
    shift, walk, _, _ = figures(lambda t: 3.0 * t)
    assert walk == pytest.approx(3.0, rel=1e-3)


def test_in_band_tone_referred_to_the_input():
    print("a 2 kHz tone of 1 mV amplitude at the output is 7.07 uVrms at the input, a 20 kHz one nothing")
    _, _, inband, _ = figures(lambda t: 1e-3 * np.sin(2 * math.pi * 2e3 * t))
    assert inband == pytest.approx(1e-3 / math.sqrt(2) / GAIN * 1e6, rel=1e-2)
    _, _, inband, _ = figures(lambda t: 1e-3 * np.sin(2 * math.pi * 20e3 * t))
    assert inband < 0.07


def test_in_band_edges():
    print("5 kHz lies inside the band and 6 kHz outside it")
    inside = figures(lambda t: 1e-3 * np.sin(2 * math.pi * 5e3 * t))[2]
    outside = figures(lambda t: 1e-3 * np.sin(2 * math.pi * 6e3 * t))[2]
    assert inside == pytest.approx(7.07, rel=1e-2)
    assert outside < 0.01 * inside


def test_walk_does_not_read_as_in_band():
    print("a steady walk of 5 mV/ms leaves nothing in the band")
    _, _, inband, _ = figures(lambda t: 5.0 * t)
    assert inband == pytest.approx(0.0, abs=1e-3)


def test_runs_enter_in_their_own_order():
    print("swapping the quiet and the square run turns the sign of the shift and the walk")
    quiet, square = run(), run(lambda t: 5e-3 + 2.0 * t, square=True)
    forward = ripple_post.figures(quiet, square, MAKE)
    backward = ripple_post.figures(square, quiet, MAKE)
    assert backward[0] == pytest.approx(-forward[0], rel=1e-6)
    assert backward[1] == pytest.approx(-forward[1], rel=1e-6)


def test_boxes_average_the_square():
    print("1 us boxes of a 1 MHz square with 5 ns edges average to its middle")
    time = np.arange(0, 20e-6, 1e-9)
    square = 1.0 + 0.01 * np.clip(np.sign(np.sin(2 * math.pi * 1e6 * time)), -1, 1)
    _, means = ripple_post.boxes(time, square, 2e-6, 18e-6)
    assert np.allclose(means, 1.0, atol=1e-4)


def test_refuses_a_record_too_short_after_the_make():
    with pytest.raises(measure.MeasureError):
        ripple_post.figures(run(), run(square=True), 0.2e-3)


def test_refuses_a_garbled_run():
    time, out = run(square=True)
    out[5000] = float("nan")
    with pytest.raises(measure.MeasureError):
        ripple_post.figures(run(), (time, out), MAKE)


def test_refuses_a_run_with_time_going_back():
    time, out = run(square=True)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(measure.MeasureError):
        ripple_post.figures(run(), (time, out), MAKE)


def test_refuses_a_missing_tone():
    time, _ = run()
    flat = np.full_like(time, 1.1)
    with pytest.raises(measure.MeasureError):
        ripple_post.figures((time, flat), run(square=True), MAKE)
