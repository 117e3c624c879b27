# =============================================================================
# tests/test_window.py
# Decision timing of the window bench from synthetic records
# =============================================================================

import numpy as np
import pytest

from cavrange import post, records

VDD = 1.2


def record(delays):
    """Strobes rise 1 ns after each phase ends, and each decision flips the given delay later."""
    time = np.arange(0, 1.5e-6, 0.05e-9)
    columns = {name: np.zeros_like(time) for name in ["g1", "g2", "g3"]}
    strobe1 = ((time % 250e-9) > 124e-9) * VDD
    strobe2 = (((time + 125e-9) % 250e-9) > 124e-9) * VDD
    for name, (edge, delay) in {"g1": (124e-9, delays[0]), "g2": (249e-9, delays[1]), "g3": (124e-9, delays[2])}.items():
        flips = edge + delay + 250e-9 * np.arange(6)
        columns[name] = (np.searchsorted(flips, time) % 2) * VDD
    return {"time": time, "v(vdda)": np.full_like(time, VDD), "v(xdut.s1)": strobe1, "v(xdut.s2)": strobe2,
            **{f"v(xdut.{name})": value for name, value in columns.items()}}


def test_slowest_decision_is_reported_in_either_order():
    first = post.window(record([1e-9, 3e-9, 2e-9]))
    second = post.window(record([3e-9, 1e-9, 2e-9]))
    for figures in (first, second):
        assert figures["decision_delay_max_ns"] == pytest.approx(3.0, abs=0.1)
        assert figures["register_margin_ns"] == pytest.approx(123.5 - 3.0, abs=0.2)


def test_no_decision_change_fails():
    quiet = record([1e-9, 1e-9, 1e-9])
    for name in ["g1", "g2", "g3"]:
        quiet[f"v(xdut.{name})"] = np.zeros_like(quiet["time"])
    with pytest.raises(records.RecordError):
        post.window(quiet)
