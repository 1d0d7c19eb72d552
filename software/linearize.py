# =============================================================================
# linearize.py    Pressure from the count and the linearized error
# =============================================================================

import numpy as np

ALPHA = 0.64
SPAN = 1.2
FULL_SCALE = 0.75
LEAST_POINTS = 64


class CountError(ValueError):
    """A count or position that the linearization cannot take."""


# =============================================================================
# Linear mode
# =============================================================================

def ratio(count, zero_count, bits):
    """r = 1.2 (m - m0) / 2^n."""
    return SPAN * (np.asarray(count, dtype=float) - zero_count) / 2 ** bits


def position(r):
    """x = r / (1 - alpha + r), the inverse of the sensor's C(x) - C0 against x."""
    r = np.asarray(r, dtype=float)
    if np.any(r <= ALPHA - 1):
        raise CountError("a count lies so far below the zero count that x has no value")
    return r / (1 - ALPHA + r)


def sensor_ratio(x):
    """r = x (1 - alpha) / (1 - x), the value of r that the sensor gives at x."""
    x = np.asarray(x, dtype=float)
    return x * (1 - ALPHA) / (1 - x)


def two_point_ratio(count, zero_count, cal_count, cal_x=FULL_SCALE):
    """r = r_cal (m - m0) / (m_cal - m0), with r_cal the sensor's r at the calibration point."""
    if not 0 < cal_x <= FULL_SCALE:
        raise CountError(f"a calibration point at x = {cal_x} is outside the range")
    if not cal_count > zero_count:
        raise CountError("the calibration count is not above the zero count")
    return sensor_ratio(cal_x) * (np.asarray(count, dtype=float) - zero_count) / (cal_count - zero_count)


# =============================================================================
# LIN mode
# =============================================================================

def lin_position(count, zero_count, full_count):
    """x = 0.75 (m - m0) / (m_fs - m0)."""
    if not full_count > zero_count:
        raise CountError("the full-scale count is not above the zero count")
    return FULL_SCALE * (np.asarray(count, dtype=float) - zero_count) / (full_count - zero_count)


# =============================================================================
# Pressure error
# =============================================================================

def whole(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CountError(f"{what} holds a value that is not a number") from None
    if values.ndim > 1 or not np.all(np.isfinite(values)):
        raise CountError(f"{what} holds a value that is not a number")
    if np.any(values != np.round(values)) or np.any(values < 0):
        raise CountError(f"{what} must be whole counts, since quantization is part of the error")
    return values


def checked(x, counts, zero_counts, bits, top=FULL_SCALE):
    """x and counts as arrays, and the stored counts as floats, after the checks of every error figure."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise CountError("x holds a value that is not a number") from None
    counts = whole(counts, "counts")
    stored = [float(whole([value], "a stored count")[0]) for value in zero_counts]
    if bits not in (6, 10):
        raise CountError(f"{bits} bits is not a conversion length of 64 or 1024 cycles")
    largest = 64 if bits == 6 else 1023
    if np.any(counts > largest) or any(value > largest for value in stored):
        raise CountError(f"a count is above {largest}, which no conversion of {2 ** bits} cycles gives")

    if x.ndim != 1 or x.shape != counts.shape:
        raise CountError("x and counts differ in length")
    if len(x) < LEAST_POINTS or not np.all(np.isfinite(x)):
        raise CountError(f"the pressure error needs {LEAST_POINTS} or more points")
    if np.any(x < 0) or np.any(x > top) or not (np.any(x == 0) and np.any(x == top)):
        raise CountError(f"x must lie from 0 to {top:g} with both ends included")
    return x, counts, stored


def largest_error(x, estimate):
    """Largest abs(x_est - x) in percent of full scale."""
    return float(np.max(np.abs(np.asarray(estimate) - x)) / FULL_SCALE * 100)


def pressure_error(x, counts, zero_count, bits=10):
    """Largest abs(x_est - x) in percent of full scale over x = 0 to 0.75."""
    x, counts, (zero_count,) = checked(x, counts, [zero_count], bits)
    return largest_error(x, position(ratio(counts, zero_count, bits)))


def pressure_error_two_point(x, counts, zero_count, cal_count, cal_x=FULL_SCALE, bits=10):
    """The same with the gain from the count at the calibration point, over x = 0 to that point.

    Where the count is over range at full scale, the calibration point and
    the judged range stop below the onset of over range.
    """
    x, counts, (zero_count, cal_count) = checked(x, counts, [zero_count, cal_count], bits, top=cal_x)
    return largest_error(x, position(two_point_ratio(counts, zero_count, cal_count, cal_x)))


def pressure_error_lin(x, counts, zero_count, full_count, bits=10):
    """Largest abs(x_est - x) in percent of full scale for LIN counts over x = 0 to 0.75."""
    x, counts, (zero_count, full_count) = checked(x, counts, [zero_count, full_count], bits)
    return largest_error(x, lin_position(counts, zero_count, full_count))
