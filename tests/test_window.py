# =============================================================================
# tests/test_window.py
# Decision timing of the window bench from synthetic records
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from cavrange import PERIOD, post, records

VDD = 1.2
CYCLES = 10
AMPLIFY_AFTER_STROBE = 5e-9


def record(delays, warmup_delay=None):
    """Strobes rise 1 ns after each phase ends, each stage's amplify phase 5 ns
    after its strobe, and each decision flips the given delay after its strobe
    in every cycle; warmup_delay, if given, replaces g1's delay in cycle 1."""
    time = np.arange(0, CYCLES * PERIOD, 0.05e-9)
    columns = {}
    strobe1 = ((time % PERIOD) > 124e-9) * VDD
    strobe2 = (((time + 125e-9) % PERIOD) > 124e-9) * VDD
    amplify2 = (((time % PERIOD) > 124e-9 + AMPLIFY_AFTER_STROBE) & ((time % PERIOD) < 245e-9)) * VDD
    amplify1 = ((((time + 125e-9) % PERIOD) > 124e-9 + AMPLIFY_AFTER_STROBE)
                & (((time + 125e-9) % PERIOD) < 245e-9)) * VDD
    for name, (edge, delay) in {"g1": (124e-9, delays[0]), "g2": (249e-9, delays[1]), "g3": (124e-9, delays[2])}.items():
        flips = edge + delay + PERIOD * np.arange(CYCLES)
        if name == "g1" and warmup_delay is not None:
            flips[1] = edge + warmup_delay + PERIOD
        columns[name] = (np.searchsorted(flips, time) % 2) * VDD
    return {"time": time, "v(vdda)": np.full_like(time, VDD), "v(xdut.s1)": strobe1, "v(xdut.s2)": strobe2,
            "v(xdut.p1)": amplify1, "v(xdut.p2)": amplify2,
            **{f"v(xdut.{name})": value for name, value in columns.items()}}


def test_slowest_decision_is_reported_in_either_order():
    first = post.window(record([1e-9, 3e-9, 2e-9]))
    second = post.window(record([3e-9, 1e-9, 2e-9]))
    for figures in (first, second):
        assert figures["decision_delay_max_ns"] == pytest.approx(3.0, abs=0.1)
        assert figures["decision_lead_min_ns"] == pytest.approx(5.0 - 3.0, abs=0.1)
        assert figures["register_margin_ns"] == pytest.approx(123.5 - 3.0, abs=0.2)


def test_decision_after_its_amplify_phase_gives_a_negative_lead():
    figures = post.window(record([6e-9, 1e-9, 2e-9]))
    assert figures["decision_lead_min_ns"] == pytest.approx(-1.0, abs=0.1)


def test_changes_in_the_warmup_are_not_timed():
    slow_warmup = post.window(record([1e-9, 1e-9, 2e-9], warmup_delay=8e-9))
    assert slow_warmup["decision_delay_max_ns"] == pytest.approx(2.0, abs=0.1)
    plain = post.window(record([1e-9, 1e-9, 2e-9]))
    assert slow_warmup["decisions_timed"] == plain["decisions_timed"]


def test_warmup_matches_the_bench():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "window.sp").read_text()
    assert int(re.search(r"^let warmup = (\d+)$", deck, re.M).group(1)) == post.WINDOW_WARMUP


def test_bench_writes_the_amplify_phases():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "window.sp").read_text()
    written = re.search(r"^wrdata window.txt (.*)$", deck, re.M).group(1).split()
    for _, strobe, _, amplify in post.WINDOW_DECISIONS:
        assert f"v(xdut.{strobe})" in written and f"v(xdut.{amplify})" in written


def test_no_decision_change_fails():
    quiet = record([1e-9, 1e-9, 1e-9])
    for name in ["g1", "g2", "g3"]:
        quiet[f"v(xdut.{name})"] = np.zeros_like(quiet["time"])
    with pytest.raises(records.RecordError):
        post.window(quiet)


def test_missing_amplify_phase_fails():
    cut = record([1e-9, 1e-9, 1e-9])
    del cut["v(xdut.p1)"]
    with pytest.raises(KeyError):
        post.window(cut)
