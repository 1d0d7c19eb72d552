# =============================================================================
# calibrate.py    Trim searches and two-point calibration of a part
# =============================================================================

from dataclasses import dataclass

CODES = 64
ZERO_TARGET = 5
ZERO_WINDOW = (3, 7)
FULL_SCALE = 0.75
LIN_GAIN = 1.2

# Calpha trim of the design at typical capacitors: (0.64 * 2 pF / 1.2 - 0.8 pF) / 10 fF
TRIMA_START = 27


class CalibrationError(ValueError):
    """A part that the calibration cannot trim, or counts that it cannot use."""


@dataclass
class LinCalibration:
    trim: int
    trima: int
    zero_first: int
    zero_count: int
    full_count: int
    target: float
    saturated: bool = False


@dataclass
class TwoPointCalibration:
    zero_count: int
    cal_count: int
    cal_x: float


# =============================================================================
# Trim searches
# =============================================================================

def count_of(measure, code):
    count = measure(code)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise CalibrationError(f"code {code} gave {count!r}, not a count")
    return count


def first_code(measure, reached):
    """Least code whose count satisfies reached, for a count that is monotonic in the code, or CODES."""
    low, high = 0, CODES
    while low < high:
        middle = (low + high) // 2
        if reached(count_of(measure, middle)):
            high = middle
        else:
            low = middle + 1
    return low


def nearest(measure, code, target):
    """(code, count) nearest target among code - 1 and code, where the search stopped.

    The two counts must bracket target. On a tie the code whose count lies
    above target is kept.
    """
    candidates = [candidate for candidate in (code - 1, code) if 0 <= candidate < CODES]
    counts = {candidate: count_of(measure, candidate) for candidate in candidates}
    if len(candidates) == 2 and not min(counts.values()) <= target <= max(counts.values()):
        raise CalibrationError(f"counts {counts} do not bracket {target:g}, so the count is not monotonic in the code")
    best = min(candidates, key=lambda candidate: (abs(counts[candidate] - target), counts[candidate] < target))
    return best, counts[best]


def zero_trim(measure, target=ZERO_TARGET, window=ZERO_WINDOW):
    """Cc trim code and zero count nearest target, for measure(code) giving the linear count at x = 0.

    The zero count falls by about 4.3 counts of 1024 a code.
    """
    code, count = nearest(measure, first_code(measure, lambda count: count <= target), target)
    if not window[0] <= count <= window[1]:
        raise CalibrationError(f"the nearest zero count is {count} with code {code}, outside {window[0]} to {window[1]}")
    return code, count


def alpha_search(measure, target):
    """(code, count, saturated): the Calpha code and count nearest target, for measure(code) giving the LIN count at full scale.

    The count rises by about 4 counts of 1024 a code. A target outside the
    counts of codes 0 and 63 leaves the end code nearer it, saturated, as a
    tester's trim stops at its end, so that the part's error can still be read.
    """
    low, high = count_of(measure, 0), count_of(measure, CODES - 1)
    if not low < high:
        raise CalibrationError(f"codes 0 and {CODES - 1} give {low} and {high}, so the count does not rise with the code")
    if target < low:
        return 0, low, True
    if target > high:
        return CODES - 1, high, True
    return (*nearest(measure, first_code(measure, lambda count: count >= target), target), False)


def alpha_trim(measure, target):
    """(code, count) of alpha_search; a target that the trim cannot reach fails."""
    code, count, saturated = alpha_search(measure, target)
    if saturated:
        raise CalibrationError(f"code {code} gives {count}, the end of the trim, short of {target:g}")
    return code, count


# =============================================================================
# Procedures
# =============================================================================

def lin_target(zero_count, cycles=1024):
    """0.9 N + m0 / 4. Every fixed charge a cycle adds counts in proportion to 1 - x."""
    return LIN_GAIN * FULL_SCALE * cycles + zero_count / 4


def calibrate_lin(trim, lin_count, cycles=1024, reread=True):
    """Calpha trim and stored counts of LIN, after the Cc trim.

    lin_count(x, trima) is the LIN count with the sensor at x = 0 or at full
    scale. The zero count is read first with the design's Calpha code and,
    with reread, again once the Calpha trim is set. A target that the trim
    cannot reach leaves the trim at its end code, marked saturated.
    """
    first = count_of(lambda code: lin_count(0.0, code), TRIMA_START)
    target = lin_target(first, cycles)
    trima, full, saturated = alpha_search(lambda code: lin_count(FULL_SCALE, code), target)
    zero = count_of(lambda code: lin_count(0.0, code), trima) if reread else first
    if not full > zero:
        raise CalibrationError(f"the LIN count at full scale, {full}, is not above the zero count {zero}")
    return LinCalibration(trim, trima, first, zero, full, target, saturated)


def two_point(zero_count, cal_count, cal_x=FULL_SCALE, over=False):
    """Stored counts of the linear mode's two points, after the Cc trim.

    A calibration point that reads over range fails, and a lower one must be
    given.
    """
    if over:
        raise CalibrationError(f"the count at x = {cal_x:g} is over range; calibrate at a lower point")
    if not 0 < cal_x <= FULL_SCALE:
        raise CalibrationError(f"a calibration point at x = {cal_x:g} is outside the range")
    if not cal_count > zero_count:
        raise CalibrationError(f"the count at x = {cal_x:g}, {cal_count}, is not above the zero count {zero_count}")
    return TwoPointCalibration(zero_count, cal_count, cal_x)
