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


def ratio(count, zero_count, bits):
    """r = 1.2 (m - m0) / 2^n."""
    return SPAN * (np.asarray(count, dtype=float) - zero_count) / 2 ** bits


def position(r):
    """x = r / (1 - alpha + r), the inverse of the sensor's C(x) - C0 against x."""
    r = np.asarray(r, dtype=float)
    if np.any(r <= ALPHA - 1):
        raise CountError("a count lies so far below the zero count that x has no value")
    return r / (1 - ALPHA + r)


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


def pressure_error(x, counts, zero_count, bits=10):
    """Largest abs(x_est - x) in percent of full scale over x = 0 to 0.75."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise CountError("x holds a value that is not a number") from None
    counts = whole(counts, "counts")
    zero_count = float(whole([zero_count], "the zero count")[0])
    if bits not in (6, 10):
        raise CountError(f"{bits} bits is not a conversion length of 64 or 1024 cycles")
    largest = 64 if bits == 6 else 1023
    if np.any(counts > largest) or zero_count > largest:
        raise CountError(f"a count is above {largest}, which no conversion of {2 ** bits} cycles gives")

    if x.ndim != 1 or x.shape != counts.shape:
        raise CountError("x and counts differ in length")
    if len(x) < LEAST_POINTS or not np.all(np.isfinite(x)):
        raise CountError(f"the pressure error needs {LEAST_POINTS} or more points")
    if np.any(x < 0) or np.any(x > FULL_SCALE) or not (np.any(x == 0) and np.any(x == FULL_SCALE)):
        raise CountError("x must lie from 0 to 0.75 with both ends included")

    estimate = position(ratio(counts, zero_count, bits))
    return float(np.max(np.abs(estimate - x)) / FULL_SCALE * 100)

