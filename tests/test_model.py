# =============================================================================
# tests/test_model.py
# Error and noise model against known answers
# =============================================================================

import json
import math
from pathlib import Path

import pytest

from cavrange import model, modelbench

CASES = Path(__file__).parent / "cases"
FF = 1e-15


def linear(gain):
    """OTA whose input is exactly output / gain over +/-1 V."""
    return model.Amplifier(output=(-1.0, 0.0, 1.0), input=(-1.0 / gain, 0.0, 1.0 / gain))


def stage(name, sampling, feedback, total, amplifier=model.IDEAL_AMPLIFIER, threshold=0.1, **extra):
    caps = model.Capacitances(sampling=sampling * FF, feedback=feedback * FF, output=0.0, input=0.0, total=total * FF)
    return model.Stage(name, caps, amplifier, threshold, **extra)


def ideal_pipeline(**first):
    return model.Pipeline([stage("stage 1", 750, 250, 1100, **first),
                           stage("stage 2", 375, 125, 550),
                           stage("stage 3", 250, 250, 560, threshold=0.2)])


# -----------------------------------------------------------------------------
# One stage
# -----------------------------------------------------------------------------


def test_infinite_gain_and_exact_ratio_give_zero_error():
    pipeline = ideal_pipeline()
    assert pipeline.gain32_error_pct(0.0095) == pytest.approx(0.0, abs=1e-9)
    assert model.slope(pipeline.stages[0], 0.01) == pytest.approx(4.0, rel=1e-12)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in model.terms(pipeline.stages[0], 0.01).values())


@pytest.mark.parametrize("level", [0.02, -0.02])
def test_known_finite_gain_in_both_signs(level):
    # beta = 250 / 1250 = 0.2, A = 1000, so vout = 4 vin / (1 + 1 / 200)
    finite = stage("stage 1", 750, 250, 1250, amplifier=linear(1000))
    assert model.amplify(finite, level) == pytest.approx(4 * level / (1 + 1 / 200), rel=1e-9)
    assert model.slope(finite, abs(level)) / 4 - 1 == pytest.approx(-1 / 201, rel=1e-6)


def test_halved_gain_doubles_the_error():
    error = {gain: model.slope(stage("stage 1", 750, 250, 1250, amplifier=linear(gain)), 0.02) / 4 - 1
             for gain in (1000, 500)}
    assert error[500] == pytest.approx(-1 / 101, rel=1e-6)
    assert error[500] / error[1000] == pytest.approx(201 / 101, rel=1e-6)


def test_feedback_factor_counts_the_summing_node():
    assert model.feedback_factor(stage("stage 1", 750, 250, 1250)) == pytest.approx(0.2)
    assert model.feedback_factor(stage("stage 1", 750, 250, 1250), high=False) == pytest.approx(0.8)


@pytest.mark.parametrize("settling", [1e-3, -1e-3])
def test_settling_keeps_its_sign(settling):
    pipeline = ideal_pipeline(settling=settling)
    assert pipeline.gain32_error_pct(0.0095) == pytest.approx(100 * settling, rel=1e-9)


def test_offset_drops_out_of_the_slope():
    pipeline = ideal_pipeline(output_offset=2e-3)
    assert pipeline.run(0.0)[0] == pytest.approx(2e-3 * 4 * 2)
    assert pipeline.gain32_error_pct(0.0095) == pytest.approx(0.0, abs=1e-9)


def test_window_decides_the_exponent_in_both_orders():
    pipeline = ideal_pipeline()
    assert pipeline.run(0.009)[1] == 5
    assert pipeline.run(-0.009)[1] == 5
    assert pipeline.run(0.3)[1] == 0
    assert pipeline.run(-0.15)[1] == 1
    assert pipeline.run(0.05)[1] == 2


# -----------------------------------------------------------------------------
# Noise and dynamic range
# -----------------------------------------------------------------------------


def test_quantisation_alone_gives_its_dynamic_range():
    # 8-bit mantissa over 0.5 V, referred through 32: 35.2 uVrms
    floor = 2 * 0.5 / 256 / math.sqrt(12) / 32
    assert ideal_pipeline().dynamic_range_db() == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / floor))


def test_noise_is_referred_through_the_gain_ahead():
    stages = [stage("stage 1", 750, 250, 1100, sampling_noise=1e-8, amplify_noise_high=16e-8),
              stage("stage 2", 375, 125, 550, sampling_noise=16e-8),
              stage("stage 3", 250, 250, 560, threshold=0.2)]
    pipeline = model.Pipeline(stages)
    assert pipeline.noise_v2((True, True, True)) == pytest.approx(1e-8 + 1e-8 + 1e-8)


def test_sndr_follows_level_inside_one_segment():
    # both levels stay at gain 32, where the mantissa step is fixed
    low, high = (db for _, db in ideal_pipeline().sndr_curve([0.0005, 0.005]))
    assert high - low == pytest.approx(20, abs=3)


# -----------------------------------------------------------------------------
# Block figures that are missing or garbled
# -----------------------------------------------------------------------------


def figures():
    entry = {"capacitances": {"sampling": 750e-15, "feedback": 250e-15, "output": 0.0, "input": 0.0, "total": 1.1e-12},
             "amplifier": {"output": [-1.0, 0.0, 1.0], "input": [-1e-4, 0.0, 1e-4]},
             "threshold": 0.075, "settling": 0.0, "injection": 0.0, "output_offset": 0.0,
             "sampling_noise": 1e-8, "amplify_noise_high": 1e-7, "amplify_noise_low": 1e-7}
    return {"stages": [dict(entry), dict(entry), dict(entry)], "temperature": 300.0}


def test_complete_figures_load():
    assert len(model.from_figures(figures()).stages) == 3


def test_missing_figure_fails():
    broken = figures()
    del broken["stages"][1]["threshold"]
    with pytest.raises(model.ModelError, match="stage 2.*threshold"):
        model.from_figures(broken)


def test_garbled_figure_fails():
    broken = figures()
    broken["stages"][0]["settling"] = "fast"
    with pytest.raises(model.ModelError, match="garbled"):
        model.from_figures(broken)


def test_falling_transfer_fails():
    broken = figures()
    broken["stages"][2]["amplifier"]["output"] = [1.0, 0.0, -1.0]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.from_figures(broken)


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(CASES / "model_garbled.json")
    with pytest.raises(model.ModelError, match="missing"):
        model.load(CASES / "no_such_record.json")


def test_recorded_case_loads():
    pipeline = model.load(CASES / "model_short.json")
    assert pipeline.stages[2].threshold == pytest.approx(json.loads((CASES / "model_short.json").read_text())["stages"][2]["threshold"])


# -----------------------------------------------------------------------------
# Reading the bench's own results
# -----------------------------------------------------------------------------


def test_roles_of_summing_node_capacitors_in_both_orders():
    units = {("9.1u", "9.1u"): 125e-15}
    found = [("sump", "xcap_bsp", ("9.1u", "9.1u")), ("xcap_bfp", "sump", ("9.1u", "9.1u")),
             ("sumn", "xcap_bsn", ("9.1u", "9.1u")), ("sumn", "xcap_bfn", ("9.1u", "9.1u")),
             ("outn", "sump", 1e-15), ("sump", "sumn", 2e-15), ("sump", "vssa", 10e-15), ("sumn", "vssa", 10e-15)]
    caps = modelbench.summing_caps(found, units)
    assert caps["sampling"] == pytest.approx(125e-15)
    assert caps["feedback"] == pytest.approx(125e-15)
    assert caps["output"] == pytest.approx(-0.5e-15)
    assert caps["node"] == pytest.approx((250 + 1 + 2 + 10 + 250 + 2 + 10) / 2 * 1e-15)
    assert caps["total"] == pytest.approx(caps["node"] + 2e-15)


def test_missing_printed_figure_fails():
    with pytest.raises(modelbench.BenchError, match="printed no tap_2"):
        modelbench.printed("tap_1 = 7.5e-02\n", ["tap_1", "tap_2"], "static.sp")
    with pytest.raises(modelbench.BenchError, match="printed tap_1 as"):
        modelbench.printed("tap_1 = nan\n", ["tap_1"], "static.sp")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota.txt"
    path.write_text("v-sweep out_1 in_1\n0 1 2\n1 x 3\n2 3 4\n")
    with pytest.raises(modelbench.BenchError, match="unreadable"):
        modelbench.table(path, ["out_1"])
    with pytest.raises(modelbench.BenchError, match="missing"):
        modelbench.table(tmp_path / "none.txt", ["out_1"])


def test_spice_numbers():
    assert modelbench.spice_number("2.193e-17") == pytest.approx(2.193e-17)
    assert modelbench.spice_number("10f") == pytest.approx(1e-14)
    assert modelbench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(modelbench.BenchError):
        modelbench.spice_number("fast")


def test_comb_follows_every_falling_and_rising_phase_also_when_stretched():
    phi, _, _ = modelbench.clock_points(3, 2, [1])
    falls = [start for points in phi.values()
             for (start, high), (_, low) in zip(points, points[1:]) if high == 1.0 and low == 0.0]
    rises = [start for points in phi.values()
             for (start, low), (_, high) in zip(points, points[1:]) if low == 0.0 and high == 1.0]
    times = [time for time, _ in modelbench.comb_points(phi)[1:]]
    assert len(falls) == 6 and len(rises) == 6
    assert len(times) == len(falls) * modelbench.COMB_POINTS + len(rises) * modelbench.RISE_COMB_POINTS
    for fall in falls:
        near = [time - fall for time in times if 0 < time - fall < 5.5e-9]
        assert min(near) == pytest.approx(1.4e-9) and max(near) == pytest.approx(5.2e-9)
        assert len(near) == modelbench.COMB_POINTS
    for rise in rises:
        near = [time - rise for time in times if 1e-9 < time - rise < 4e-9]
        assert min(near) == pytest.approx(1.2e-9) and max(near) == pytest.approx(3.4e-9)
        assert len(near) == modelbench.RISE_COMB_POINTS
    assert times == sorted(times)


def test_overlapping_combs_fail():
    phi = {1: [(0.0, 0.0), (2e-9, 0.0), (3e-9, 1.0), (4e-9, 1.0), (5e-9, 0.0)], 2: [(0.0, 0.0)]}
    with pytest.raises(modelbench.BenchError, match="overlap"):
        modelbench.comb_points(phi)
