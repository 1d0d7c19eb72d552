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


# =============================================================================
# Two-point form of the linear mode
# =============================================================================

def test_two_point_ratio_known_answer():
    # 1.08 is r at x = 0.75, reached at the calibration count itself
    assert linearize.two_point_ratio(927, 5, 927) == pytest.approx(1.08)
    assert linearize.position(linearize.two_point_ratio(927, 5, 927)) == pytest.approx(0.75)
    assert linearize.two_point_ratio(466, 5, 927) == pytest.approx(0.54)
    assert linearize.sensor_ratio(0.5) == pytest.approx(0.36)


def test_two_point_takes_out_the_reference():
    # Cr at 1.1 times its value reads 3.3 %FS with the fixed gain, quantization alone with two points
    counts = counts_of(GRID, 5, gain=1 / 1.1)
    assert linearize.pressure_error(GRID, counts, 5) > 3
    error = linearize.pressure_error_two_point(GRID, counts, 5, counts[-1])
    assert error < 0.25


def test_two_point_below_over_range():
    # Cr at 0.9 times its value: full scale is over range, so the point is 0.74
    grid = np.linspace(0, 0.74, 64)
    counts = counts_of(grid, 5, gain=1 / 0.9)
    assert counts[-1] <= 1023
    error = linearize.pressure_error_two_point(grid, counts, 5, counts[-1], cal_x=0.74)
    assert error < 0.25
    with pytest.raises(CountError):
        linearize.pressure_error_two_point(grid, counts, 5, counts[-1])


def test_two_point_worst_in_either_order():
    counts = counts_of(GRID, 5)
    counts[5] += 3
    counts[50] += 2
    forward = linearize.pressure_error_two_point(GRID, counts, 5, counts[-1])
    backward = linearize.pressure_error_two_point(GRID[::-1], counts[::-1], 5, counts[-1])
    assert forward == backward > 0.6


@pytest.mark.parametrize("zero_count, cal_count, cal_x", [(5, 5, 0.75), (5, 927.5, 0.75), (5, 927, 0.8), (5, 2000, 0.75)])
def test_two_point_bad_input_fails(zero_count, cal_count, cal_x):
    with pytest.raises(CountError):
        linearize.pressure_error_two_point(GRID, counts_of(GRID, 5), zero_count, cal_count, cal_x)


# =============================================================================
# LIN
# =============================================================================

def lin_counts(x, zero_count, gain=1.2):
    return zero_count + np.round(1024 * gain * np.asarray(x))


def test_lin_position_known_answer():
    assert linearize.lin_position(478.8, 18, 939.6) == pytest.approx(0.375)
    assert linearize.lin_position(18, 18, 940) == 0
    assert linearize.lin_position(940, 18, 940) == pytest.approx(0.75)


def test_lin_quantization_alone():
    # half a count of 921.6 across full scale, and m_fs rounded 0.4 count up
    counts = lin_counts(GRID, 18)
    error = linearize.pressure_error_lin(GRID, counts, 18, counts[-1])
    assert counts[-1] == 940
    assert error == pytest.approx(0.08952, abs=1e-4)
    assert error < (0.5 + 0.4) / 921.6 * 100


def test_lin_zero_count_off_by_three():
    # m0 three counts high bends nothing but moves every reading by up to 3 counts at x = 0
    counts = lin_counts(GRID, 18)
    error = linearize.pressure_error_lin(GRID, counts, 21, counts[-1])
    assert error == pytest.approx(300 / 921.6, abs=0.06)


def test_lin_worst_in_either_order():
    counts = lin_counts(GRID, 18)
    counts[7] += 4
    counts[40] += 2
    forward = linearize.pressure_error_lin(GRID, counts, 18, counts[-1])
    backward = linearize.pressure_error_lin(GRID[::-1], counts[::-1], 18, counts[-1])
    assert forward == backward == pytest.approx(100 * 0.75 * 4 / 921 / 0.75, abs=0.06)


@pytest.mark.parametrize("x, counts, zero_count, full_count", [
    (GRID, lin_counts(GRID, 18), 940, 18),
    (GRID, lin_counts(GRID, 18), 18, 18),
    (GRID, lin_counts(GRID, 18), 18.5, 940),
    (GRID[:-1], lin_counts(GRID, 18), 18, 940),
    (GRID * 0.9, lin_counts(GRID * 0.9, 18), 18, 940),
    (GRID, np.where(GRID > 0.5, np.nan, lin_counts(GRID, 18)), 18, 940),
    (GRID, lin_counts(GRID, 18), None, 940),
])
def test_lin_bad_input_fails(x, counts, zero_count, full_count):
    with pytest.raises(CountError):
        linearize.pressure_error_lin(x, counts, zero_count, full_count)
