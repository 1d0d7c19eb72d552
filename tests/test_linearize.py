# =============================================================================
# test_linearize.py    Linearization and pressure error
# =============================================================================

import numpy as np
import pytest

import linearize
from linearize import CountError

GRID = np.linspace(0, 0.75, 64)


def counts_of(x, zero_count, gain=1.0):
    """Whole 1024-cycle counts of C(x) - C0 over Cr = 2.4 pF, C0 = 2 pF, alpha = 0.64."""
    return zero_count + np.round(1024 * gain * 2e-12 * 0.36 * x / (1 - x) / 2.4e-12)


def test_ratio_and_position():
    assert linearize.ratio(517, 5, 10) == pytest.approx(0.6)
    assert linearize.position(0.6) == pytest.approx(0.625)
    assert linearize.ratio(37, 5, 6) == pytest.approx(0.6)
    assert linearize.position(linearize.ratio(5, 5, 10)) == 0


def test_quantization_alone():
    # worst at x = 1/42: 7 counts above zero against 7.49, so x reads 0.022279
    error = linearize.pressure_error(GRID, counts_of(GRID, 5), 5)
    assert error == pytest.approx(0.20410, abs=2e-5)


def test_gain_slip_of_one_twelfth():
    error = linearize.pressure_error(GRID, counts_of(GRID, 5, gain=11 / 12), 5)
    assert error == pytest.approx(2.938, abs=0.005)


def test_worst_in_either_order():
    counts = counts_of(GRID, 5)
    counts[3] += 4
    counts[60] += 1
    forward = linearize.pressure_error(GRID, counts, 5)
    backward = linearize.pressure_error(GRID[::-1], counts[::-1], 5)
    assert forward == backward
    assert forward > 1.2


@pytest.mark.parametrize("x, counts, zero_count", [
    (GRID, counts_of(GRID, 5) + 0.4, 5),
    (GRID, counts_of(GRID, 5), 5.5),
    (GRID[:-1], counts_of(GRID, 5), 5),
    (GRID[:40], counts_of(GRID[:40], 5), 5),
    (GRID * 0.9, counts_of(GRID * 0.9, 5), 5),
    (np.append(GRID, 0.8), counts_of(np.append(GRID, 0.8), 5), 5),
    (GRID, np.where(GRID > 0.5, np.nan, counts_of(GRID, 5)), 5),
    (GRID, counts_of(GRID, 400), 400),
    (GRID, ["five"] * 64, 5),
])
def test_bad_input_fails(x, counts, zero_count):
    with pytest.raises(CountError):
        linearize.pressure_error(x, counts, zero_count)


def test_count_far_below_zero_fails():
    counts = counts_of(GRID, 400)
    counts[10] = 0
    with pytest.raises(CountError):
        linearize.pressure_error(GRID, counts, 400)


def test_bad_length_fails():
    with pytest.raises(CountError):
        linearize.pressure_error(GRID, counts_of(GRID, 5), 5, bits=8)
