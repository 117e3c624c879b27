# =============================================================================
# tests/test_montecarlo.py
# Mismatch statistics table from signoff values
# =============================================================================

import pytest

from cavrange import montecarlo


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n" for row, where, value in rows))
    return path


def test_worst_and_failures_are_counted(tmp_path):
    path = write_values(tmp_path / "values.csv", [("ripple", "ff_hot sample 1", 40.0),
                                                  ("ripple", "ff_hot sample 2", 120.0),
                                                  ("ripple", "ff_hot sample 3", 60.0),
                                                  ("gain_e5", "tt sample 1", "nan"),
                                                  ("gain_e5", "tt sample 2", 0.3),
                                                  ("power", "tt", 1.0)])
    text = montecarlo.table(montecarlo.read([path]))
    ripple = next(line for line in text.splitlines() if line.startswith("ripple "))
    assert ripple.split() == ["ripple", "ff_hot", "3", "73.33", "41.6", "120", "1"]
    gain = next(line for line in text.splitlines() if line.startswith("gain_e5 "))
    assert gain.split()[-2:] == ["0.3", "1"]
    assert "power" not in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        montecarlo.read([tmp_path / "values.csv"])
