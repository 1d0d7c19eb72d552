# =============================================================================
# conversion.py    Counts of a conversion bench against expected values
# =============================================================================

import os
import sys

import numpy as np

from wavedata import DataError, column, crossings, logged_values, main_guard, read_table, run_folder, sample, say

BITS = 10


def results(table, logic_high):
    """(count, over range) of every conversion in a record, read while DONE is high."""
    time, done = column(table, "time"), column(table, "v(done)")
    threshold = logic_high / 2
    rises = crossings(time, done, threshold)
    falls = crossings(time, done, threshold, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        if end - rise <= 0:
            continue
        middle = (rise + end) / 2
        count = sum(2 ** bit * int(sample(time, column(table, f"v(count{bit})"), middle) > threshold) for bit in range(BITS))
        over = int(sample(time, column(table, "v(ovr)"), middle) > threshold)
        found.append((count, over))
    return found


def level(name):
    """A supply level from signoff's environment, such as SIGNOFF_VDDD."""
    high = float(os.environ.get(name, "nan"))
    if not np.isfinite(high) or high <= 0:
        raise DataError(f"{name} is not set")
    return high


def report(found, expected):
    """Print count, OVR and error of every conversion against its expected 64 dC/Cr (None: no result)."""
    for index, wanted in enumerate(expected, 1):
        if index > len(found) or found[index - 1] is None:
            say(f"count_{index}", None)
            say(f"ovr_{index}", None)
            say(f"error_{index}", None)
            say("error_counts", None)
            continue
        count, over = found[index - 1]
        say(f"count_{index}", count)
        say(f"ovr_{index}", over)
        error = abs(count - wanted)
        say(f"error_{index}", error)
        say("error_counts", error)
    if len(found) > len(expected):
        raise DataError(f"{len(found)} conversions ended, but only {len(expected)} were expected")


def main():
    folder = run_folder()
    logic_high = level("SIGNOFF_VDDD")
    expected = logged_values(folder / "run.log", "expected")
    report(results(read_table(folder / "conv.dat"), logic_high), expected)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
