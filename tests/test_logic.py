# =============================================================================
# tests/test_logic.py
# Counts of the exponent assembly bench
# =============================================================================

from pathlib import Path

import pytest

from cavrange import logic

CASES = Path(__file__).parent / "cases"


def test_counts_of_known_run():
    counts = logic.parse((CASES / "logic_run.txt").read_text())
    assert counts == {"checks": 2800, "valid_checks": 2743, "failures": 3, "unknown_outputs": 17}


def test_both_runs_add_up_in_either_order():
    first = {"failures": 3, "unknown_outputs": 0}
    second = {"failures": 0, "unknown_outputs": 11}
    assert logic.combine(first, second) == {"failures": 3, "unknown_outputs": 11}
    assert logic.combine(second, first) == {"failures": 3, "unknown_outputs": 11}


def test_run_without_end_line_fails():
    with pytest.raises(logic.BenchError, match="end line"):
        logic.parse((CASES / "logic_short_run.txt").read_text())


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.parse((CASES / "logic_garbled_run.txt").read_text())


def test_missing_count_fails():
    text = (CASES / "logic_run.txt").read_text().replace("unknown_outputs = 17\n", "")
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.parse(text)


def test_run_with_no_valid_sample_fails():
    text = (CASES / "logic_run.txt").read_text().replace("valid_checks = 2743", "valid_checks = 0")
    with pytest.raises(logic.BenchError, match="valid"):
        logic.parse(text)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="iverilog"):
        logic.main(["logic", str(tmp_path)])


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SOURCES", [logic.SOURCES[0], CASES / "logic_broken.sv"])
    with pytest.raises(SystemExit, match="iverilog exited"):
        logic.main(["logic", str(tmp_path)])


def test_exponent_assembly_passes(tmp_path, capsys):
    logic.main(["logic", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
