# =============================================================================
# tests/test_measure.py
# Measurement code against inputs of known answer
# =============================================================================

import math

import pytest

from cavrange import measure


def test_ideal_exponent_edges():
    assert measure.ideal_exponent(0.3) == 0
    assert measure.ideal_exponent(0.25) == 1
    assert measure.ideal_exponent(0.2499) == 1
    assert measure.ideal_exponent(-0.126) == 1
    assert measure.ideal_exponent(0.124) == 2
    assert measure.ideal_exponent(0.0156) == 5
    assert measure.ideal_exponent(0.0) == 5


def test_known_gain_passes():
    error = measure.segment_gain_error_pct((0.01, 0.32 * 1.002), (-0.01, -0.32 * 1.002), 5)
    assert error == pytest.approx(0.2, abs=1e-9)


def test_halved_gain_fails():
    error = measure.segment_gain_error_pct((0.01, 0.16), (-0.01, -0.16), 5)
    assert abs(error) > 0.8 and error == pytest.approx(-50)


def test_flipped_sign_fails():
    error = measure.segment_gain_error_pct((0.01, -0.32), (-0.01, 0.32), 5)
    assert error == pytest.approx(-200)


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.5]) == (-0.5, 1)
    assert measure.worst([-0.5, 0.1]) == (-0.5, 0)


def test_shortfall_in_both_orders():
    levels = [0.009, 0.2]
    assert measure.exponent_shortfall(levels, [3, 1]) == 2
    assert measure.exponent_shortfall(levels[::-1], [1, 3]) == 2
    assert measure.exponent_shortfall(levels, [5, 1]) == 0


def test_peak_in_both_orders():
    assert measure.peak_output_pct([0.1, -0.51]) == pytest.approx(102)
    assert measure.peak_output_pct([-0.51, 0.1]) == pytest.approx(102)


def test_wrong_samples_counts_gain_and_exponent():
    levels = [0.3125, 0.009765625]
    assert measure.wrong_samples(levels, [0.3125, 0.3125], [0, 5]) == 0
    assert measure.wrong_samples(levels, [0.3125, 0.15625], [0, 5]) == 1
    assert measure.wrong_samples(levels, [0.3125, 0.15625], [0, 4]) == 1
    assert measure.wrong_samples(levels, [-0.3125, 0.3125], [0, 5]) == 1


def test_sine_fit_amplitude():
    times = [n * 250e-9 for n in range(50)]
    values = [1e-3 * math.sin(2 * math.pi * 312.5e3 * t + 0.3) + 0.02 for t in times]
    amplitude, phase, offset = measure.sine_fit(times, values, 312.5e3)
    assert amplitude == pytest.approx(1e-3, rel=1e-6)
    assert offset == pytest.approx(0.02, rel=1e-6)


def test_empty_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.exponent_shortfall([], [])
    with pytest.raises(measure.MeasureError):
        measure.segment_gain_error_pct((0.1, 0.1), (0.1, 0.2), 0)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit([0, 1], [0, 1], 1.0)
