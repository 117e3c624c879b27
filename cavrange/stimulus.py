# =============================================================================
# cavrange/stimulus.py
# Input sequences of the whole-circuit benches
# =============================================================================

"""Writes benches/stimulus/*.spice. Run `make stimulus` after a change here."""

import math
import sys
from pathlib import Path

from . import FULL_SCALE, MAX_EXPONENT, PERIOD, SAMPLE_EDGE
from .budget import edge_needs, nominal_units, tap_mv

EDGE = 1e-9
WARMUP_CYCLES = 3
SEGMENT_EDGES = [FULL_SCALE / 2**k for k in range(1, 6)]

# function: 0.625 FS / 2^e, both signs, so that no level sits on a window edge
FUNCTION_LEVELS = [sign * 0.625 * FULL_SCALE / 2**e for e in range(6) for sign in (1, -1)]

# then the gain-32 level of each sign once after +0.98 FS and once after
# -0.98 FS, where a held output that keeps part of the previous one is wrong
FUNCTION_FULL_SCALE = 0.98 * FULL_SCALE
FUNCTION_AFTER_FULL_SCALE = [value for sign in (1, -1) for before in (1, -1)
                             for value in (before * FUNCTION_FULL_SCALE, sign * FUNCTION_LEVELS[-2])]

# gain: one pair of opposite levels per segment, the second level one ripple
# period (8 cycles at 500 kHz) after the first, so that an additive supply term
# cancels; segment 2 twice, once reached through stage 1 (below T1) and once
# through stage 2 (between T1 and T2). Every level follows a 0 V sample, so
# that the previous sample's share of the held output is the same in both
# levels of a pair. Levels sit in slots at odd cycles of blocks of 16, the
# second level of each pair 8 cycles after the first.
GAIN_RIPPLE_FREQUENCY = 500e3
GAIN_PAIR_SPACING = 8
GAIN_BLOCK = 2 * GAIN_PAIR_SPACING
GAIN_E0_LEVEL = 0.625 * FULL_SCALE
SEGMENT_MARGIN = 0.02

# memory: the gain-32 pair once more, one block later at the same ripple
# phase, each level after a 0.98 FS sample of its own sign
MEMORY_LABEL = "e5"
MEMORY_LEVEL = 0.98 * FULL_SCALE
GAIN_SLOTS = {"e0": 0, "e1": 1, "e2_stage1": 2, "e5": 3, "e2_stage2": 4, "e3": 5, "e4": 6, "memory": 7}

# ramp: a point 0.5 mV either side of every segment edge, both signs, and the
# two ends at 0.98 FS. A ramp row can only fail where a trip point lies beyond
# its window edge, and the worst input is then next to a segment edge; the
# trip points themselves are found by the window bench.
RAMP_EDGE_STEP = 0.5e-3
RAMP_FILL = [0.49]
# the 100 Ohm reference pins lower the ladder span, and every tap with it
REFERENCE_SPAN = 0.964

# startup: alternating e = 3 levels, so that both gain settings of stages 1 and 3 act
STARTUP_CYCLES = 20
STARTUP_LEVEL = 0.625 * FULL_SCALE / 2**3

# sine: 0.98 FS near 1.8 MHz
SINE_AMPLITUDE = 0.98 * FULL_SCALE
SINE_SAMPLES = 16
SINE_WINDOW = 8e-3
SINE_DELAY = 1e-9     # expected lag of the sampling instant behind phi1 falling


def stage_thresholds():
    """T1, T2 and T3 as the loaded ladder gives them, each at its own stage input."""
    return [REFERENCE_SPAN * tap_mv(nominal_units(index)) * 1e-3 for index in range(3)]


def spread(stage, gain_ahead):
    """4-sigma offset spread of a stage's threshold, referred to the stage 1 input.

    The window budget gives it at the stage's own input, from its comparator,
    its ladder tap, its strobe and the OTA ahead of it."""
    return edge_needs(stage - 1)[0] * 1e-3 / gain_ahead


def placed(lower, upper, exponent):
    """Level between two path bounds, each given as (level, spread), inside segment e.

    It sits one spread below the upper bound, which gives the widest slope the
    path allows. Where the path is narrower than its two spreads, the room is
    shared in proportion to them. The level is then kept inside its ideal
    segment [FS/2^(e+1), FS/2^e), by SEGMENT_MARGIN of either edge."""
    (low, low_spread), (high, high_spread) = lower, upper
    if high - high_spread >= low + low_spread:
        level = high - high_spread
    else:
        level = low + (high - low) * low_spread / (low_spread + high_spread)
    segment_high = FULL_SCALE / 2**exponent * (1 - SEGMENT_MARGIN)
    segment_low = 0.0 if exponent == MAX_EXPONENT else FULL_SCALE / 2**(exponent + 1) * (1 + SEGMENT_MARGIN)
    return min(max(level, segment_low), segment_high)


def gain_plan():
    """Label, exponent and magnitude of each pair of the gain bench.

    Segment 5 spans both signs, so zero bounds it with no spread. Segment 0
    has no threshold above it and keeps 0.625 FS."""
    t1, t2, t3 = stage_thresholds()
    return [
        ("e0",        0, GAIN_E0_LEVEL),
        ("e1",        1, placed((t2, spread(2, 1)), (t3, spread(3, 1)), 1)),
        ("e2_stage1", 2, placed((t3 / 4, spread(3, 4)), (t1, spread(1, 1)), 2)),
        ("e2_stage2", 2, placed((t1, spread(1, 1)), (t2, spread(2, 1)), 2)),
        ("e3",        3, placed((t2 / 4, spread(2, 4)), (t3 / 4, spread(3, 4)), 3)),
        ("e4",        4, placed((t3 / 16, spread(3, 16)), (t2 / 4, spread(2, 4)), 4)),
        ("e5",        5, placed((0.0, 0.0), (t3 / 16, spread(3, 16)), 5)),
    ]


GAIN_PLAN = gain_plan()


def gain_slot(slot):
    """Cycles of the first and second level of a slot, the warm-up included."""
    first = WARMUP_CYCLES + GAIN_BLOCK * (slot // 4) + 2 * (slot % 4) + 1
    return first, first + GAIN_PAIR_SPACING


def gain_levels():
    """Level of every cycle of the gain bench, the cycles of each pair, and those of the memory pair."""
    magnitudes = {label: magnitude for label, _, magnitude in GAIN_PLAN}
    cycles = WARMUP_CYCLES + GAIN_BLOCK * ((max(GAIN_SLOTS.values()) // 4) + 1)
    levels = [GAIN_E0_LEVEL] * WARMUP_CYCLES + [0.0] * (cycles - WARMUP_CYCLES)
    pairs = {}
    for label, slot in GAIN_SLOTS.items():
        first, second = gain_slot(slot)
        magnitude = magnitudes[MEMORY_LABEL if label == "memory" else label]
        levels[first], levels[second] = magnitude, -magnitude
        if label == "memory":
            levels[first - 1], levels[second - 1] = MEMORY_LEVEL, -MEMORY_LEVEL
        pairs[label] = (first, second)
    return levels, pairs


def function_levels():
    return ([FUNCTION_LEVELS[0]] * WARMUP_CYCLES + FUNCTION_LEVELS + FUNCTION_AFTER_FULL_SCALE
            + FUNCTION_LEVELS[:2])


def ramp_levels():
    magnitudes = set(RAMP_FILL)
    for edge in SEGMENT_EDGES:
        magnitudes |= {edge - RAMP_EDGE_STEP, edge + RAMP_EDGE_STEP}
    levels = sorted({sign * magnitude for magnitude in magnitudes for sign in (1, -1)})
    return [levels[0]] * WARMUP_CYCLES + levels


def sine_choice():
    """Frequency and phase whose samples fall on both sides of 125, 31.25 and 15.625 mV."""
    edges = [FULL_SCALE / 4, FULL_SCALE / 16, FULL_SCALE / 32]
    best = None
    for step in range(41):
        frequency = 1.79e6 + step * 0.5e3
        for degrees in range(0, 360, 2):
            phase = math.radians(degrees)
            times = [(WARMUP_CYCLES + n) * PERIOD + SAMPLE_EDGE + SINE_DELAY for n in range(SINE_SAMPLES)]
            values = [SINE_AMPLITUDE * math.sin(2 * math.pi * frequency * time + phase) for time in times]
            score = 0
            for edge in edges:
                for sign in (1, -1):
                    below = any(0 < sign * value < edge and edge - sign * value < SINE_WINDOW for value in values)
                    above = any(sign * value > edge and sign * value - edge < SINE_WINDOW for value in values)
                    score += below + above
            if best is None or score > best[0]:
                best = (score, frequency, degrees)
    return best


def pwl(levels):
    points = []
    for cycle, level in enumerate(levels):
        start = cycle * PERIOD
        if cycle:
            points.append(f"+ {start + EDGE:.4e} {level:.7f}")
        else:
            points.append(f"+ 0 {level:.7f}")
        points.append(f"+ {start + PERIOD:.4e} {level:.7f}")
    return "vstim vd 0 pwl(\n" + "\n".join(points) + ")\n"


def header(name, text):
    return (f"* {name}.spice, generated by cavrange/stimulus.py (make stimulus), do not edit\n"
            f"* {text}\n")


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "function.spice").write_text(
        header("function", "0.625 FS / 2^e, both signs, then the gain-32 level after +/-0.98 FS") + pwl(function_levels()))
    levels, _ = gain_levels()
    (folder / "gain.spice").write_text(header("gain", "opposite level pairs one ripple period (8 cycles) apart, each level after 0 V") + pwl(levels))
    (folder / "ramp.spice").write_text(header("ramp", "monotonic staircase over +/-0.98 FS") + pwl(ramp_levels()))
    startup = [STARTUP_LEVEL * (-1) ** cycle for cycle in range(STARTUP_CYCLES)]
    (folder / "startup.spice").write_text(header("startup", "alternating 0.625 FS / 8") + pwl(startup))
    score, frequency, degrees = sine_choice()
    (folder / "sine.spice").write_text(
        header("sine", f"0.98 FS at {frequency / 1e6:.4f} MHz, phase {degrees} deg, {score} of 12 edge sides straddled")
        + f"vstim vd 0 sin(0 {SINE_AMPLITUDE} {frequency:.1f} 0 0 {degrees})\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "benches/stimulus")
