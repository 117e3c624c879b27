# =============================================================================
# tests/synthetic.py
# Synthetic whole-circuit records of known behaviour
# =============================================================================

import numpy as np

from cavrange import PERIOD, measure, post, stimulus

STEP = 0.5e-9
VDD = 1.2
COMMON = 0.6


def ideal_vga(level, gain_error=0.0, sign=1.0, offset=0.0):
    exponent = measure.ideal_exponent(level)
    return sign * (level * 2**exponent * (1 + gain_error) + offset), exponent


def designed_path(level):
    """Stage decisions (g1, g2, g3) of the design's thresholds for one input level."""
    t1, t2, t3 = stimulus.stage_thresholds()
    magnitude = abs(level)
    g1 = magnitude < t1
    magnitude *= 4 if g1 else 1
    g2 = magnitude < t2
    magnitude *= 4 if g2 else 1
    g3 = magnitude < t3
    return g1, g2, g3


def designed_vga(level, gain_error=0.0, sign=1.0, offset=0.0):
    """A VGA that decides at the design's thresholds, with an exact gain of its own choice."""
    g1, g2, g3 = designed_path(level)
    exponent = 2 * g1 + 2 * g2 + g3
    return sign * (level * 2**exponent * (1 + gain_error) + offset), exponent


def decision_columns(time, levels, path):
    """g1 from the s1 strobe of the sampling cycle, g2 from the s2 strobe of the same cycle, g3 from the next s1 strobe."""
    cycle = (time // PERIOD).astype(int)
    phase = time - cycle * PERIOD
    samples = {"v(xdut.g1)": np.where(phase >= 124e-9, cycle, cycle - 1),
               "v(xdut.g2)": np.where(phase >= 249e-9, cycle, cycle - 1),
               "v(xdut.g3)": np.where(phase >= 124e-9, cycle - 1, cycle - 2)}
    columns = {}
    for stage, (column, sample) in enumerate(samples.items()):
        columns[column] = np.array([VDD * path(levels[n])[stage] if 0 <= n < len(levels) else 0.0 for n in sample])
    return columns


def latch_columns(time, slow=()):
    """Strobes s1 (124 ns into each cycle) and s2 (249 ns), and StrongARM outputs that resolve in 0.3 ns.

    slow holds (latch, cycle) pairs whose regeneration takes 5 ns instead."""
    columns = {}
    cycle = (time // PERIOD).astype(int)
    phase = time - cycle * PERIOD
    strobe_phase = {"s1": 124e-9, "s2": 249e-9}
    for strobe, latches in post.LATCHES.items():
        since = phase - strobe_phase[strobe]
        if strobe == "s2":
            since = np.where(since < -124e-9, since + PERIOD, since)
            fired_in = np.where(phase < 124e-9, cycle - 1, cycle)
        else:
            fired_in = cycle
        high = (since >= 0) & (since < 120e-9)
        columns[f"v(xdut.{strobe})"] = VDD * np.clip(since / 0.1e-9, 0, 1) * high
        for latch in latches:
            regeneration = np.where(np.isin(fired_in, [c for name, c in slow if name == latch]), 5e-9, 0.3e-9)
            columns[f"v(xdut.{latch}outp)"] = VDD * np.clip(since / regeneration, 0, 1) * high
            columns[f"v(xdut.{latch}outn)"] = np.zeros_like(time)
    return columns


def write_record(path, levels, response=ideal_vga, valid_from=2, slow=(), path_of=designed_path, memory=None):
    """A record as the benches write it: inputs per cycle, held outputs and exponents one cycle later.

    memory, where given, maps the previous sample's input to a term added to
    each held output."""
    cycles = len(levels) + 2
    time = np.arange(0, cycles * PERIOD, STEP)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    phase = time - cycle * PERIOD
    level = np.array([levels[min(n, len(levels) - 1)] for n in cycle])
    early = np.clip((123e-9 - phase) / 1e-9, 0, 1) * (phase > 3e-9) * VDD
    amplified = np.where(phase >= 130e-9, cycle - 1, -1)
    registered = cycle - 1 - (phase < 248e-9)
    outputs, exponents, valid = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, (sample, flag) in enumerate(zip(amplified, registered)):
        if 0 <= sample < len(levels):
            outputs[index] = response(levels[sample])[0]
            if memory and sample > 0:
                outputs[index] += memory(levels[sample - 1])
        if 0 <= flag < len(levels):
            exponents[index] = response(levels[flag])[1]
            valid[index] = VDD * (flag >= valid_from)
    columns = {
        "time": time,
        "v(vinp)": COMMON + level / 2, "v(vinn)": COMMON - level / 2,
        "v(voutp)": COMMON + outputs / 2, "v(voutn)": COMMON - outputs / 2,
        "v(exp2)": VDD * ((exponents.astype(int) >> 2) & 1), "v(exp1)": VDD * ((exponents.astype(int) >> 1) & 1),
        "v(exp0)": VDD * (exponents.astype(int) & 1), "v(valid)": valid,
        "v(vddd)": np.full_like(time, VDD), "v(vdda)": np.full_like(time, VDD), "v(xdut.p1e)": early,
        **latch_columns(time, slow),
        **decision_columns(time, levels, path_of),
    }
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path
