# =============================================================================
# cavrange/post.py
# Figures of the whole-circuit benches from their records
# =============================================================================

"""python3 -m cavrange.post BENCH [FOLDER]: reads FOLDER/BENCH.txt (default
$SIGNOFF_DIR) and prints the bench's figures as 'name = value'."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import FULL_SCALE, LATENCY, OUTPUT_EDGE, PERIOD, SAMPLE_EDGE, measure, records, stimulus

RIPPLE_FREQUENCY = 312.5e3
EXPONENT_DELAY = 20e-9
OUTPUT_LEAD = 0.5e-9
STROBE_LEAD = 1e-9    # a decision can cross mid-rail before its strobe does
INPUT_LEAD = 0.5e-9   # the input pins carry the switches' kick at the sampling instant itself
RESOLVE_TIME = 2e-9   # a latch still short of half the supply by then is unresolved
LATCHES = {"s1": ["xs1.xcmph_", "xs1.xcmpl_", "xs3.xcmph.", "xs3.xcmpl."],
           "s2": ["xs2.xcmph.", "xs2.xcmpl."]}
LATCH_COLUMNS = [f"v(xdut.{strobe})" for strobe in LATCHES] + [
    f"v(xdut.{latch}{side})" for latches in LATCHES.values() for latch in latches for side in ("outp", "outn")]
COLUMNS = ["v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(exp2)", "v(exp1)", "v(exp0)",
           "v(valid)", "v(vddd)", "v(vdda)", "v(xdut.p1e)"]

# each stage's gain decision, read while it is held: (column, cycles after the
# sampling cycle, time into that cycle)
DECISIONS = [("v(xdut.g1)", 0, 240e-9), ("v(xdut.g2)", 1, 115e-9), ("v(xdut.g3)", 1, 240e-9)]
DECISION_COLUMNS = [column for column, _, _ in DECISIONS]


@dataclass
class Samples:
    cycle: np.ndarray
    level: np.ndarray
    output: np.ndarray
    output_time: np.ndarray
    exponent: np.ndarray
    valid: np.ndarray


def held_samples(record):
    """Input at each sampling instant, with the held output and exponent of the same sample."""
    vdd = float(np.median(record["v(vdda)"]))
    logic = float(np.median(record["v(vddd)"])) / 2
    instants = records.falling_edges(record, "v(xdut.p1e)", vdd / 2)
    end = record["time"][-1]
    rows = []
    for instant in instants:
        cycle = int(round((instant - SAMPLE_EDGE) / PERIOD))
        output_time = (cycle + LATENCY) * PERIOD + OUTPUT_EDGE - OUTPUT_LEAD
        if output_time + EXPONENT_DELAY + OUTPUT_LEAD > end:
            continue
        exponent_time = output_time + OUTPUT_LEAD + EXPONENT_DELAY
        bits = [records.at(record, f"v(exp{bit})", exponent_time)[0] > logic for bit in range(3)]
        rows.append((cycle,
                     records.at(record, "v(vinp)", instant - INPUT_LEAD)[0] - records.at(record, "v(vinn)", instant - INPUT_LEAD)[0],
                     records.at(record, "v(voutp)", output_time)[0] - records.at(record, "v(voutn)", output_time)[0],
                     output_time,
                     bits[0] + 2 * bits[1] + 4 * bits[2],
                     records.at(record, "v(valid)", exponent_time)[0] > logic))
    if not rows:
        raise records.RecordError("the record holds no complete sample")
    return Samples(*map(np.array, zip(*rows)))


def valid_only(samples):
    keep = samples.valid.astype(bool)
    if not keep.any():
        raise records.RecordError("valid never rose, so no sample can be judged")
    return Samples(*(field[keep] for field in vars(samples).values()))


def unresolved_strobes(record):
    """Strobes after which some StrongARM's |outp - outn| is still below half the supply RESOLVE_TIME later.

    Strobes of the warm-up cycles are left out, because the pipeline then
    holds no input yet and a comparator may sit near its balance point."""
    vdd = float(np.median(record["v(vdda)"]))
    end = record["time"][-1]
    count = fired = 0
    for strobe, latches in LATCHES.items():
        for edge in records.rising_edges(record, f"v(xdut.{strobe})", vdd / 2):
            moment = edge + RESOLVE_TIME
            if edge < stimulus.WARMUP_CYCLES * PERIOD or moment > end:
                continue
            fired += 1
            split = [abs(records.at(record, f"v(xdut.{latch}outp)", moment)[0]
                         - records.at(record, f"v(xdut.{latch}outn)", moment)[0]) for latch in latches]
            count += min(split) < vdd / 2
    if not fired:
        raise records.RecordError("no strobe fired in the record")
    return count, fired


def function(record):
    samples = valid_only(held_samples(record))
    wrong = measure.wrong_samples(samples.level, samples.output, samples.exponent)
    relative = np.abs(samples.output / 2.0**samples.exponent - samples.level) / np.abs(samples.level)
    unresolved, fired = unresolved_strobes(record)
    return {"wrong_samples": wrong, "judged_samples": len(samples.level),
            "worst_relative_error_pct": 100 * float(np.max(relative)),
            "unresolved_strobes": unresolved, "strobes_judged": fired}


def decisions(record, cycle):
    """Gain decisions (g1, g2, g3) that stages 1, 2 and 3 took for the sample of one cycle."""
    logic = float(np.median(record["v(vdda)"])) / 2
    return tuple(bool(records.at(record, column, np.array([(cycle + later) * PERIOD + moment]))[0] > logic)
                 for column, later, moment in DECISIONS)


def gain(record):
    """Segment errors from each pair of opposite levels, and the memory of the gain-32 path.

    A pair whose samples did not both take the ideal exponent of their level,
    or took it through different stage decisions, gives no slope for that
    segment, and its error is printed as nan. The two gain-4 paths hold
    different offsets, so a slope across them is no gain. The memory is the
    largest change of a gain-32 held output, in mV, when the 0 V sample before
    it is replaced by 0.98 FS of the same sign."""
    samples = valid_only(held_samples(record))
    by_cycle = dict(zip(samples.cycle.tolist(), range(len(samples.cycle))))
    _, pairs = stimulus.gain_levels()
    errors, figures, taken = {}, {}, {}
    for label, cycles in pairs.items():
        pair = [by_cycle.get(cycle) for cycle in cycles]
        if None in pair:
            raise records.RecordError(f"the gain record lacks the samples of pair {label}")
        chosen = [int(samples.exponent[index]) for index in pair]
        paths = [decisions(record, cycle) for cycle in cycles]
        for path, exponent in zip(paths, chosen):
            if 2 * path[0] + 2 * path[1] + path[2] != exponent:
                raise records.RecordError(f"the stage decisions of pair {label} do not add up to its exponent")
        ideal = [measure.ideal_exponent(samples.level[index]) for index in pair]
        taken[label] = (pair, chosen == ideal and ideal[0] == ideal[1] and paths[0] == paths[1])
        figures[f"exponents_{label}"] = 10 * chosen[0] + chosen[1]
        codes = [100 * g1 + 10 * g2 + g3 for g1, g2, g3 in paths]
        figures[f"decisions_{label}"] = 1000 * codes[0] + codes[1]
    for label, exponent, _ in stimulus.GAIN_PLAN:
        pair, kept = taken[label]
        if not kept or measure.ideal_exponent(samples.level[pair[0]]) != exponent:
            errors[label] = float("nan")
            continue
        errors[label] = measure.segment_gain_error_pct(*((samples.level[index], samples.output[index]) for index in pair), exponent)
        figures[f"signed_{label}_pct"] = errors[label]
    for exponent in range(6):
        values = [errors[label] for label, chosen, _ in stimulus.GAIN_PLAN if chosen == exponent]
        figures[f"error_e{exponent}_pct"] = float("nan") if any(np.isnan(values)) else abs(measure.worst(values)[0])
    reference, reference_kept = taken[stimulus.MEMORY_LABEL]
    after_full_scale, memory_kept = taken["memory"]
    if reference_kept and memory_kept:
        changes = [samples.output[late] - samples.output[early] for early, late in zip(reference, after_full_scale)]
        figures["memory_mv"] = 1e3 * abs(measure.worst(changes)[0])
    else:
        figures["memory_mv"] = float("nan")
    return figures


def range_figures(record):
    samples = valid_only(held_samples(record))
    return {"peak_output_pct_fs": measure.peak_output_pct(samples.output),
            "exponent_shortfall": measure.exponent_shortfall(samples.level, samples.exponent),
            "judged_samples": len(samples.level)}


def ripple(record):
    samples = valid_only(held_samples(record))
    referred = samples.output / 2.0**samples.exponent
    amplitude, _, offset = measure.sine_fit(samples.output_time, referred, RIPPLE_FREQUENCY)
    return {"input_uvpk": 1e6 * amplitude, "input_offset_mv": 1e3 * offset,
            "lowest_exponent": int(samples.exponent.min())}


STARTUP_NODES = {
    "stage 1 output": (OUTPUT_EDGE, "v(xdut.o1p)", "v(xdut.o1n)"),
    "stage 2 output": (SAMPLE_EDGE, "v(xdut.o2p)", "v(xdut.o2n)"),
    "stage 3 output": (OUTPUT_EDGE, "v(voutp)", "v(voutn)"),
    "vsum": (OUTPUT_EDGE, "v(xdut.vsum)", None),
    "vcm": (OUTPUT_EDGE, "v(vcm)", None),
    "ota1 cmfb": (OUTPUT_EDGE, "v(xdut.xs1.xota_cmc)", None),
    "ota2 cmfb": (SAMPLE_EDGE, "v(xdut.xs2.xota.cmc)", None),
    "ota3 cmfb": (OUTPUT_EDGE, "v(xdut.xs3.xota.cmc)", None),
}
STARTUP_COLUMNS = sorted({name for _, *pair in STARTUP_NODES.values() for name in pair if name} - set(COLUMNS))
SETTLE_BAND = 20e-3
FINAL_SPAN = 2e-6
FINAL_DRIFT = 2e-3
STARTUP_PERIOD = 2    # cycles, the startup input alternates in sign


def startup(record, supply_final):
    """Time from the supply reaching 90% until every analog node stays within 20 mV of its final value.

    Each node is read once a cycle at the same moment, the stage outputs as
    common mode at the end of their amplify phase. The input changes sign
    every cycle, so the settled state repeats every two cycles, and odd and
    even cycles each get their own final value: the mean of the last 2 us,
    over which a node may drift 2 mV at most. A node that drifts more counts
    as never settled."""
    time = record["time"]
    ramp_done = time[np.argmax(record["v(vdda)"] >= 0.9 * supply_final)]
    cycles = np.arange(1, int(time[-1] / PERIOD))
    settled_at = ramp_done
    drift = 0.0
    for edge, positive, negative in STARTUP_NODES.values():
        moments = cycles * PERIOD + edge - OUTPUT_LEAD
        level = records.at(record, positive, moments)
        if negative:
            level = (level + records.at(record, negative, moments)) / 2
        for parity in range(STARTUP_PERIOD):
            phase = cycles % STARTUP_PERIOD == parity
            tail = level[phase & (moments >= time[-1] - FINAL_SPAN)]
            if len(tail) < 2:
                raise records.RecordError("the startup record is too short for a final value")
            drift = max(drift, float(np.ptp(tail)))
            outside = np.nonzero(phase & (np.abs(level - np.mean(tail)) > SETTLE_BAND))[0]
            if len(outside):
                settled_at = max(settled_at, moments[outside[-1]])
    settle = settled_at - ramp_done
    if drift > FINAL_DRIFT:
        settle = time[-1] - ramp_done
    return {"settle_us": 1e6 * settle, "final_drift_mv": 1e3 * drift}


# window bench: cycles before its first trial (benches/window.sp), in which a
# decision changes from the operating point's state and not from a strobe
WINDOW_WARMUP = 4
# each decision: its column, its strobe, the edge that registers it, and its
# stage's amplify phase, which the decision must lead
WINDOW_DECISIONS = (("g1", "s1", OUTPUT_EDGE, "p2"), ("g2", "s2", SAMPLE_EDGE, "p1"), ("g3", "s1", OUTPUT_EDGE, "p2"))


def window(record):
    """Decision arrival against its stage's amplify phase and against the edge
    that registers it, for every decision that changed after the warm-up."""
    vdd = float(np.median(record["v(vdda)"]))
    delays, leads, margins = [], [], []
    for decision, strobe, register_edge, amplify in WINDOW_DECISIONS:
        strobes = records.rising_edges(record, f"v(xdut.{strobe})", vdd / 2)
        strobes = strobes[strobes >= WINDOW_WARMUP * PERIOD]
        phases = records.rising_edges(record, f"v(xdut.{amplify})", vdd / 2)
        changes = np.sort(np.concatenate([records.rising_edges(record, f"v(xdut.{decision})", vdd / 2),
                                          records.falling_edges(record, f"v(xdut.{decision})", vdd / 2)]))
        for change in changes:
            before = strobes[strobes <= change + STROBE_LEAD]
            if not len(before):
                continue
            after = phases[phases > before[-1]]
            if not len(after):
                raise records.RecordError(f"no amplify phase {amplify} after the strobe at {before[-1]:.4g} s")
            delays.append(change - before[-1])
            leads.append(after[0] - change)
            cycle = np.floor((before[-1] - register_edge) / PERIOD) + 1
            margins.append(cycle * PERIOD + register_edge - change)
    if not delays:
        raise records.RecordError("no decision changed during the window bench")
    return {"decision_delay_max_ns": 1e9 * max(delays), "decision_lead_min_ns": 1e9 * min(leads),
            "register_margin_ns": 1e9 * min(margins), "decisions_timed": len(delays)}


BENCHES = {"function": function, "gain": gain, "ramp": range_figures, "sine": range_figures, "ripple": ripple, "window": window}


def main(argv):
    if len(argv) < 2 or argv[1] not in (*BENCHES, "startup"):
        raise SystemExit(f"usage: python3 -m cavrange.post {{{'|'.join([*BENCHES, 'startup'])}}} [FOLDER]")
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    extra = {"function": LATCH_COLUMNS,
             "startup": STARTUP_COLUMNS,
             "gain": DECISION_COLUMNS,
             "window": DECISION_COLUMNS + sorted({f"v(xdut.{name})" for _, strobe, _, amplify in WINDOW_DECISIONS
                                                  for name in (strobe, amplify)})}
    wanted = COLUMNS + extra.get(bench, [])
    record = records.read(folder / f"{bench}.txt", wanted)
    if bench == "startup":
        figures = startup(record, float(os.environ.get("SIGNOFF_VDD", np.max(record["v(vdda)"]))))
    else:
        figures = BENCHES[bench](record)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
