# =============================================================================
# cavrange/records.py
# Reading ngspice wrdata records
# =============================================================================

from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    """A record that is missing, empty or not what a bench wrote."""


def read(path, wanted, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"record {path} is empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"record {path} has an unreadable line ({error})") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names):
        raise RecordError(f"record {path} has no table of {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"record {path} holds a value that is not finite")
    columns = dict(zip(names, table.T))
    missing = [name for name in [scale, *wanted] if name.lower() not in columns]
    if missing:
        raise RecordError(f"record {path} lacks {', '.join(missing)}")
    if np.any(np.diff(columns[scale]) < 0):
        raise RecordError(f"record {path} has its {scale} running backwards")
    return {name: columns[name.lower()] for name in [scale, *wanted]}


def at(record, name, times):
    """Values of one column at the given times, linearly interpolated."""
    time = record["time"]
    times = np.atleast_1d(times)
    if times.min() < time[0] or times.max() > time[-1]:
        raise RecordError(f"a sample time lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(times, time, record[name])


def rising_edges(record, name, level):
    """Times where a column rises through a level, interpolated."""
    return falling_edges({"time": record["time"], name: -record[name]}, name, -level)


def falling_edges(record, name, level):
    """Times where a column falls through a level, interpolated."""
    value = record[name] - level
    index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    time = record["time"]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])
