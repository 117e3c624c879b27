# =============================================================================
# cavrange/measure.py
# Figures of merit from held output samples
# =============================================================================

import math

import numpy as np

from . import FULL_SCALE, MAX_EXPONENT


class MeasureError(ValueError):
    """Samples that cannot give the figure asked for."""


def ideal_exponent(level, full_scale=FULL_SCALE):
    """Largest e (0 to 5) for which |level| * 2^e stays within full scale."""
    magnitude = abs(level)
    if magnitude == 0:
        return MAX_EXPONENT
    exponent = math.floor(math.log2(full_scale / magnitude))
    return min(MAX_EXPONENT, max(0, exponent))


def exponent_shortfall(levels, exponents):
    """Largest ideal exponent less chosen exponent over all samples."""
    if len(levels) == 0 or len(levels) != len(exponents):
        raise MeasureError("exponent shortfall needs one exponent for each of at least one level")
    return max(ideal_exponent(level) - int(exponent) for level, exponent in zip(levels, exponents))


def peak_output_pct(outputs, full_scale=FULL_SCALE):
    if len(outputs) == 0:
        raise MeasureError("peak output needs at least one sample")
    return 100 * float(np.max(np.abs(outputs))) / full_scale


def segment_gain_error_pct(first, second, exponent):
    """Signed error of the slope through two (input, output) points against 2^e."""
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise MeasureError("a slope needs two different input levels")
    slope = (y2 - y1) / (x2 - x1)
    return 100 * (slope / 2**exponent - 1)


def worst(values):
    """The value of largest magnitude, with its position."""
    if len(values) == 0:
        raise MeasureError("no values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return values[index], index


def wrong_samples(levels, outputs, exponents, tolerance=0.02):
    """Samples whose exponent is not ideal, or whose output over 2^e misses the input by more than the tolerance."""
    if len(levels) == 0 or not len(levels) == len(outputs) == len(exponents):
        raise MeasureError("wrong samples needs an output and an exponent for each of at least one level")
    wrong = 0
    for level, output, exponent in zip(levels, outputs, exponents):
        exponent = int(exponent)
        if exponent != ideal_exponent(level) or abs(output / 2**exponent - level) > tolerance * abs(level):
            wrong += 1
    return wrong


def sine_fit(times, values, frequency):
    """Amplitude, phase and offset of a sine of known frequency, by least squares."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 4 or len(times) != len(values):
        raise MeasureError("a sine fit needs at least four samples with their times")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(b, a), offset
