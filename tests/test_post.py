# =============================================================================
# tests/test_post.py
# Bench figures from synthetic records
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from cavrange import PERIOD, measure, post, records, stimulus
from synthetic import designed_path, designed_vga, ideal_vga, write_record

CASES = Path(__file__).parent / "cases"


def gain_figures(path, response, path_of=designed_path, memory=None):
    levels, _ = stimulus.gain_levels()
    write_record(path, levels, response, path_of=path_of, memory=memory)
    return post.gain(records.read(path, post.COLUMNS + post.DECISION_COLUMNS))


def test_gain_plan_takes_the_designed_exponents():
    for label, exponent, level in stimulus.GAIN_PLAN:
        assert designed_vga(level)[1] == exponent, label
        assert designed_vga(-level)[1] == exponent, label


def test_gain_of_known_record_passes(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: designed_vga(level, gain_error=0.003))
    for exponent in range(6):
        assert figures[f"error_e{exponent}_pct"] == pytest.approx(0.3, abs=1e-3)


def test_gain_with_offset_still_passes(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: designed_vga(level, offset=0.01))
    assert max(figures[f"error_e{e}_pct"] for e in range(6)) < 1e-3


def test_halved_gain_fails(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: designed_vga(level, gain_error=-0.5))
    assert all(figures[f"error_e{e}_pct"] > 0.8 for e in range(6))


def test_flipped_sign_fails(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: designed_vga(level, sign=-1.0))
    assert all(figures[f"error_e{e}_pct"] > 0.8 for e in range(6))


def test_gain_levels_follow_zero_and_lie_in_their_segments():
    levels, pairs = stimulus.gain_levels()
    plan = {label: (exponent, level) for label, exponent, level in stimulus.GAIN_PLAN}
    for label, (exponent, level) in plan.items():
        first, second = pairs[label]
        assert (levels[first], levels[second]) == (level, -level)
        assert levels[first - 1] == levels[second - 1] == 0.0
        assert second - first == stimulus.GAIN_PAIR_SPACING
        assert measure.ideal_exponent(level) == exponent, label
    first, second = pairs["memory"]
    assert (levels[first - 1], levels[second - 1]) == (stimulus.MEMORY_LEVEL, -stimulus.MEMORY_LEVEL)
    assert [cycle - reference for cycle, reference in zip(pairs["memory"], pairs[stimulus.MEMORY_LABEL])] == [16, 16]


@pytest.mark.parametrize("share", [0.004, -0.004])
def test_memory_is_given_back_in_both_signs(tmp_path, share):
    figures = gain_figures(tmp_path / "gain.txt", designed_vga, memory=lambda previous: share * previous)
    assert figures["memory_mv"] == pytest.approx(1e3 * abs(share) * stimulus.MEMORY_LEVEL, rel=1e-4)


@pytest.mark.parametrize("positive, negative", [(0.001, 0.003), (0.003, 0.001)])
def test_memory_takes_the_worse_sign(tmp_path, positive, negative):
    def uneven(previous):
        return (positive if previous > 0 else negative) * previous
    figures = gain_figures(tmp_path / "gain.txt", designed_vga, memory=uneven)
    assert figures["memory_mv"] == pytest.approx(3e-3 * 1e3 * stimulus.MEMORY_LEVEL, rel=1e-4)


def test_slopes_do_not_move_with_memory(tmp_path):
    plain = gain_figures(tmp_path / "plain.txt", lambda level: designed_vga(level, gain_error=0.003))
    remembered = gain_figures(tmp_path / "memory.txt", lambda level: designed_vga(level, gain_error=0.003),
                              memory=lambda previous: 0.01 * previous)
    assert remembered["memory_mv"] > 4.8
    for exponent in range(6):
        assert remembered[f"error_e{exponent}_pct"] == pytest.approx(plain[f"error_e{exponent}_pct"], abs=1e-6)


def test_memory_without_gain_32_gives_no_value(tmp_path):
    def stage_three_declines(level):
        g1, g2, g3 = designed_path(level)
        return g1, g2, False

    def declined_vga(level):
        g1, g2, g3 = stage_three_declines(level)
        exponent = 2 * g1 + 2 * g2 + g3
        return level * 2**exponent, exponent
    figures = gain_figures(tmp_path / "gain.txt", declined_vga, stage_three_declines, memory=lambda previous: 0.05 * previous)
    assert figures["memory_mv"] != figures["memory_mv"]
    assert figures["error_e5_pct"] != figures["error_e5_pct"]


def test_worse_path_of_segment_two_is_kept(tmp_path):
    stage_two_level = dict((label, level) for label, _, level in stimulus.GAIN_PLAN)["e2_stage2"]

    def one_path_off(level):
        output, exponent = designed_vga(level)
        return (output * 1.01 if abs(abs(level) - stage_two_level) < 1e-6 else output), exponent
    figures = gain_figures(tmp_path / "gain.txt", one_path_off)
    assert figures["error_e2_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["signed_e2_stage1_pct"] == pytest.approx(0.0, abs=1e-3)


def test_function_counts_wrong_samples(tmp_path):
    levels = [stimulus.FUNCTION_LEVELS[0]] * 2 + stimulus.FUNCTION_LEVELS
    path = write_record(tmp_path / "function.txt", levels)
    assert post.function(records.read(path, post.COLUMNS + post.LATCH_COLUMNS))["wrong_samples"] == 0

    def short_by_two(level):
        output, exponent = ideal_vga(level)
        return (output / 4, exponent - 2) if exponent >= 2 else (output, exponent)
    path = write_record(tmp_path / "function.txt", levels, short_by_two)
    assert post.function(records.read(path, post.COLUMNS + post.LATCH_COLUMNS))["wrong_samples"] == 8


def test_function_levels_put_full_scale_before_gain_32():
    levels = stimulus.function_levels()
    gain_32 = stimulus.FUNCTION_LEVELS[-2]
    assert measure.ideal_exponent(gain_32) == 5
    pairs = {(before, after) for before, after in zip(levels, levels[1:])}
    for before in (0.98 * stimulus.FULL_SCALE, -0.98 * stimulus.FULL_SCALE):
        for after in (gain_32, -gain_32):
            assert (before, after) in pairs


def test_function_counts_samples_that_keep_the_previous_output(tmp_path):
    """Every 0.625 FS / 2^e level holds 312.5 mV, and a 0.98 FS sample 490 mV.

    A held output that keeps 1.5% of the one before is then 1.5% off after
    each level of the first part, and 2.35% off on each of the four gain-32
    samples after full scale. 1% of the one before stays under 2% everywhere."""
    levels = [stimulus.FUNCTION_LEVELS[0]] * 2 + stimulus.FUNCTION_LEVELS + stimulus.FUNCTION_AFTER_FULL_SCALE

    def judged(share):
        path = write_record(tmp_path / "function.txt", levels, memory=lambda before: share * ideal_vga(before)[0])
        return post.function(records.read(path, post.COLUMNS + post.LATCH_COLUMNS))
    assert judged(0.015)["wrong_samples"] == 4
    assert judged(-0.015)["wrong_samples"] == 4
    assert judged(0.01)["wrong_samples"] == 0
    assert judged(0.015)["worst_relative_error_pct"] == pytest.approx(1.5 * 490 / 312.5, rel=1e-3)


def test_unresolved_strobes_are_counted(tmp_path):
    levels = stimulus.FUNCTION_LEVELS[:8]
    path = write_record(tmp_path / "function.txt", levels)
    unresolved, fired = post.unresolved_strobes(records.read(path, post.COLUMNS + post.LATCH_COLUMNS))
    assert (unresolved, fired) == (0, 13)
    slow = [("xs2.xcmpl.", 4), ("xs2.xcmph.", 4), ("xs3.xcmph.", 4), ("xs1.xcmph_", 6), ("xs1.xcmpl_", 2)]
    path = write_record(tmp_path / "function.txt", levels, slow=slow)
    assert post.unresolved_strobes(records.read(path, post.COLUMNS + post.LATCH_COLUMNS))[0] == 3



def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read(tmp_path / "none.txt", post.COLUMNS)


def test_garbled_record_fails():
    with pytest.raises(records.RecordError, match="unreadable"):
        records.read(CASES / "garbled_record.txt", post.COLUMNS)


def test_record_without_a_column_fails():
    with pytest.raises(records.RecordError, match="lacks"):
        records.read(CASES / "short_record.txt", post.COLUMNS)


def test_pair_in_another_segment_gives_no_value(tmp_path):
    def declines(level):
        g1, g2, g3 = designed_path(level)
        return (g1, False, g3) if (g1, g2, g3) == (True, True, False) else (g1, g2, g3)

    def stage_two_declines(level):
        g1, g2, g3 = declines(level)
        exponent = 2 * g1 + 2 * g2 + g3
        return level * 2**exponent, exponent
    figures = gain_figures(tmp_path / "gain.txt", stage_two_declines, declines)
    assert figures["error_e4_pct"] != figures["error_e4_pct"]
    assert figures["exponents_e4"] == 22
    assert figures["error_e5_pct"] < 1e-3


def test_pair_across_the_two_gain_four_paths_gives_no_value(tmp_path):
    stage_one_level = dict((label, level) for label, _, level in stimulus.GAIN_PLAN)["e2_stage1"]

    def negative_through_stage_two(level):
        if abs(level + stage_one_level) < 1e-9:
            return False, True, False
        return designed_path(level)

    def offsets_differ(level):
        output, exponent = designed_vga(level)
        return (output + 0.02 if negative_through_stage_two(level)[1] and exponent == 2 else output), exponent
    figures = gain_figures(tmp_path / "gain.txt", offsets_differ, negative_through_stage_two)
    assert figures["exponents_e2_stage1"] == 22
    assert figures["decisions_e2_stage1"] == 100010
    assert figures["error_e2_pct"] != figures["error_e2_pct"]
    assert "signed_e2_stage1_pct" not in figures
    assert figures["error_e3_pct"] < 1e-3


def test_decisions_that_disagree_with_the_exponent_fail(tmp_path):
    def stage_three_flipped(level):
        g1, g2, g3 = designed_path(level)
        return g1, g2, not g3
    with pytest.raises(records.RecordError, match="do not add up"):
        gain_figures(tmp_path / "gain.txt", designed_vga, stage_three_flipped)


def startup_record(path, time_constants, drift=0.0, length=15e-6, alternation=0.0):
    """Every startup node settles exponentially after the supply ramp, each with its own time constant.

    alternation is added with the sign of the input, which changes every cycle."""
    time = np.arange(0, length, 1e-9)
    columns = {"time": time, "v(vdda)": 1.2 * np.clip(time / 1e-6, 0, 1)}
    names = [name for column in post.STARTUP_NODES.values() for name in column[1:] if name]
    sign = np.where((time // PERIOD).astype(int) % 2, -1.0, 1.0)
    for name in post.COLUMNS + names:
        constant = time_constants.get(name, 0.1e-6)
        columns.setdefault(name, 0.6 - 0.3 * np.exp(-time / constant) + drift * time / length + alternation * sign)
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.9e")
    return records.read(path, post.COLUMNS + post.STARTUP_COLUMNS)


@pytest.mark.parametrize("slow", ["v(xdut.vsum)", "v(xdut.xs3.xota.cmc)"])
def test_startup_follows_the_slowest_node(tmp_path, slow):
    figures = post.startup(startup_record(tmp_path / "startup.txt", {slow: 2e-6}), 1.2)
    expected = 2e-6 * np.log(0.3 / 0.02) - 0.9e-6
    assert figures["settle_us"] == pytest.approx(1e6 * expected, abs=0.26)


def test_startup_alternating_with_the_input_settles(tmp_path):
    figures = post.startup(startup_record(tmp_path / "startup.txt", {"v(xdut.vsum)": 2e-6}, alternation=4e-3), 1.2)
    expected = 2e-6 * np.log(0.3 / 0.02) - 0.9e-6
    assert figures["settle_us"] == pytest.approx(1e6 * expected, abs=0.3)
    assert figures["final_drift_mv"] < 1.0


def test_startup_that_drifts_never_settles(tmp_path):
    figures = post.startup(startup_record(tmp_path / "startup.txt", {}, drift=20e-3), 1.2)
    assert figures["settle_us"] == pytest.approx(15 - 0.9, abs=0.01)
