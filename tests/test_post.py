# =============================================================================
# tests/test_post.py
# Bench figures from synthetic records
# =============================================================================

from pathlib import Path

import pytest

from cavrange import post, records, stimulus
from synthetic import ideal_vga, write_record

CASES = Path(__file__).parent / "cases"


def gain_figures(path, response):
    levels, _ = stimulus.gain_levels()
    write_record(path, levels, response)
    return post.gain(records.read(path, post.COLUMNS))


def test_gain_of_known_record_passes(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: ideal_vga(level, gain_error=0.003))
    for exponent in range(6):
        assert figures[f"error_e{exponent}_pct"] == pytest.approx(0.3, abs=1e-3)


def test_gain_with_offset_still_passes(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: ideal_vga(level, offset=0.01))
    assert max(figures[f"error_e{e}_pct"] for e in range(6)) < 1e-3


def test_halved_gain_fails(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: ideal_vga(level, gain_error=-0.5))
    assert all(figures[f"error_e{e}_pct"] > 0.8 for e in range(6))


def test_flipped_sign_fails(tmp_path):
    figures = gain_figures(tmp_path / "gain.txt", lambda level: ideal_vga(level, sign=-1.0))
    assert all(figures[f"error_e{e}_pct"] > 0.8 for e in range(6))


def test_worse_path_of_segment_two_is_kept(tmp_path):
    def one_path_off(level):
        output, exponent = ideal_vga(level)
        return (output * 1.01 if abs(abs(level) - 0.090) < 1e-6 else output), exponent
    figures = gain_figures(tmp_path / "gain.txt", one_path_off)
    assert figures["error_e2_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["signed_e2_stage1_pct"] == pytest.approx(0.0, abs=1e-3)


def test_function_counts_wrong_samples(tmp_path):
    levels = [stimulus.FUNCTION_LEVELS[0]] * 2 + stimulus.FUNCTION_LEVELS
    path = write_record(tmp_path / "function.txt", levels)
    assert post.function(records.read(path, post.COLUMNS))["wrong_samples"] == 0

    def short_by_two(level):
        output, exponent = ideal_vga(level)
        return (output / 4, exponent - 2) if exponent >= 2 else (output, exponent)
    path = write_record(tmp_path / "function.txt", levels, short_by_two)
    assert post.function(records.read(path, post.COLUMNS))["wrong_samples"] == 8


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
    def stage_two_declines(level):
        output, exponent = ideal_vga(level)
        return (output / 2, exponent - 1) if exponent == 4 else (output, exponent)
    figures = gain_figures(tmp_path / "gain.txt", stage_two_declines)
    assert figures["error_e4_pct"] != figures["error_e4_pct"]
    assert figures["exponents_e4"] == 33
    assert figures["error_e5_pct"] < 1e-3
