# =============================================================================
# wavedata.py    Reading ngspice wrdata tables and finding edges
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A table or log that is missing, empty or cannot be read."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise DataError(f"{path}: rows do not match the header {' '.join(names)}")
    table = {}
    for index, name in enumerate(names):
        key = name.lower()
        # A complex vector takes two columns under one name, real then imaginary.
        if key in table:
            table[key] = table[key] + 1j * values[:, index]
        else:
            table[key] = values[:, index].astype(complex if names.count(name) > 1 else float)
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise DataError(f"no column {name} (only {', '.join(table)})")
    return table[key]


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, when):
    return np.interp(when, time, signal)


def logged_values(path, prefix):
    """Values of the lines 'PREFIX_N = number' in a log, in order of N."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower().startswith(prefix + "_"):
            suffix = words[0][len(prefix) + 1:]
            if suffix.isdigit():
                try:
                    found[int(suffix)] = float(words[2])
                except ValueError:
                    raise DataError(f"{path}: '{line.strip()}' has no number") from None
    if not found:
        raise DataError(f"{path} has no line {prefix}_N = number")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise DataError(f"{path}: {prefix}_N lines are not numbered 1 to {len(found)}")
    return [found[key] for key in sorted(found)]


def logged_value(path, name):
    """The value of the line 'NAME = number' in a log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() == name.lower():
            try:
                value = float(words[2])
            except ValueError:
                raise DataError(f"{path}: '{line.strip()}' has no number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}: '{line.strip()}' is not finite")
            return value
    raise DataError(f"{path} has no line {name} = number")


def say(name, value):
    text = "nan" if value is None or not math.isfinite(value) else f"{value:.6g}"
    print(f"{name} = {text}")


def main_guard(function):
    try:
        function()
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
