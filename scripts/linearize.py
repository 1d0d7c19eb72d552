# =============================================================================
# linearize.py    Pressure from the count and the linearized error
# =============================================================================

import numpy as np

from wavedata import DataError

ALPHA = 0.64
SPAN = 1.2
FULL_SCALE = 0.75
LEAST_POINTS = 64


def ratio(count, zero_count, bits):
    """r = 1.2 (m - m0) / 2^n."""
    return SPAN * (np.asarray(count, dtype=float) - zero_count) / 2 ** bits


def position(r):
    """x = r / (1 - alpha + r), the inverse of the sensor's C(x) - C0 against x."""
    r = np.asarray(r, dtype=float)
    if np.any(r <= ALPHA - 1):
        raise DataError("a count lies so far below the zero count that x has no value")
    return r / (1 - ALPHA + r)


def whole(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DataError(f"{what} holds a value that is not a number") from None
    if values.ndim > 1 or not np.all(np.isfinite(values)):
        raise DataError(f"{what} holds a value that is not a number")
    if np.any(values != np.round(values)) or np.any(values < 0):
        raise DataError(f"{what} must be whole counts, since quantization is part of the error")
    return values


def pressure_error(x, counts, zero_count, bits=10):
    """Largest abs(x_est - x) in percent of full scale over x = 0 to 0.75."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise DataError("x holds a value that is not a number") from None
    counts = whole(counts, "counts")
    zero_count = float(whole([zero_count], "the zero count")[0])
    if bits not in (6, 10):
        raise DataError(f"{bits} bits is not a conversion length of 64 or 1024 cycles")
    largest = 64 if bits == 6 else 1023
    if np.any(counts > largest) or zero_count > largest:
        raise DataError(f"a count is above {largest}, which no conversion of {2 ** bits} cycles gives")

    if x.ndim != 1 or x.shape != counts.shape:
        raise DataError("x and counts differ in length")
    if len(x) < LEAST_POINTS or not np.all(np.isfinite(x)):
        raise DataError(f"the pressure error needs {LEAST_POINTS} or more points")
    if np.any(x < 0) or np.any(x > FULL_SCALE) or not (np.any(x == 0) and np.any(x == FULL_SCALE)):
        raise DataError("x must lie from 0 to 0.75 with both ends included")

    estimate = position(ratio(counts, zero_count, bits))
    return float(np.max(np.abs(estimate - x)) / FULL_SCALE * 100)

