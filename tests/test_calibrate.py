# =============================================================================
# test_calibrate.py    Trim searches and two-point calibration
# =============================================================================

import numpy as np
import pytest

import calibrate
from calibrate import CalibrationError

C0, ALPHA, GAIN = 2e-12, 0.64, 1.2


class Counts:
    """A part given as its count at each code, recording the codes read."""

    def __init__(self, counts):
        self.counts = [int(count) for count in counts]
        self.read = set()

    def __call__(self, code):
        self.read.add(code)
        return self.counts[code]


def falling(start, step=4):
    return Counts(max(0, start - step * code) for code in range(64))


# =============================================================================
# Cc trim
# =============================================================================

@pytest.mark.parametrize("start, code, count", [
    (100, 24, 4),      # the first code at or below 5 is nearest
    (102, 24, 6),      # the code before it is nearest
    (103, 24, 7),      # 7 and 3 tie, and the count above 5 is kept
    (101, 24, 5),
])
def test_zero_trim_picks_the_nearest(start, code, count):
    part = falling(start)
    assert calibrate.zero_trim(part) == (code, count)
    assert len(part.read) <= 8


def test_zero_trim_at_the_ends_of_the_range():
    assert calibrate.zero_trim(falling(5)) == (0, 5)
    assert calibrate.zero_trim(falling(255)) == (62, 7)
    with pytest.raises(CalibrationError):
        calibrate.zero_trim(falling(400))
    with pytest.raises(CalibrationError):
        calibrate.zero_trim(falling(1))


def test_zero_trim_outside_the_window_fails():
    # steps of 9 leave 9 and 0 about the target
    with pytest.raises(CalibrationError):
        calibrate.zero_trim(falling(90, step=9))


def test_zero_trim_catches_a_count_that_is_not_monotonic():
    part = falling(100)
    part.counts[23] = 2
    with pytest.raises(CalibrationError):
        calibrate.zero_trim(part)


@pytest.mark.parametrize("bad", [None, 4.5, -1, True, "5"])
def test_zero_trim_garbled_count_fails(bad):
    part = falling(100)
    part.counts = [bad] * 64
    with pytest.raises(CalibrationError):
        calibrate.zero_trim(part)


# =============================================================================
# Calpha trim
# =============================================================================

@pytest.mark.parametrize("target, code, count", [
    (928.35, 12, 928),
    (931.5, 13, 932),
    (930.0, 13, 932),  # 928 and 932 tie, and the count above is kept
    (880.0, 0, 880),
    (1132.0, 63, 1132),
])
def test_alpha_trim_picks_the_nearest(target, code, count):
    part = Counts(880 + 4 * code for code in range(64))
    assert calibrate.alpha_trim(part, target) == (code, count)
    assert len(part.read) <= 10


@pytest.mark.parametrize("target", [879.0, 1133.0])
def test_alpha_trim_out_of_reach_fails(target):
    with pytest.raises(CalibrationError):
        calibrate.alpha_trim(Counts(880 + 4 * code for code in range(64)), target)


@pytest.mark.parametrize("target, code, count, saturated", [
    (879.0, 0, 880, True), (1133.0, 63, 1132, True), (880.0, 0, 880, False), (928.35, 12, 928, False)])
def test_alpha_search_saturates_at_the_end_nearer_the_target(target, code, count, saturated):
    part = Counts(880 + 4 * code for code in range(64))
    assert calibrate.alpha_search(part, target) == (code, count, saturated)
    assert len(part.read) <= 10


def test_alpha_search_fails_on_a_count_that_does_not_rise():
    with pytest.raises(CalibrationError):
        calibrate.alpha_search(Counts(1000 - 4 * code for code in range(64)), 900.0)


def test_lin_procedure_marks_a_saturated_trim():
    # Calpha 400 fF high: code 0 already reads above the target
    part = lin_part(unit=1.2e-12)
    found = calibrate.calibrate_lin(30, part)
    assert found.saturated and found.trima == 0
    assert found.full_count > found.target + 2
    assert not calibrate.calibrate_lin(30, lin_part()).saturated


def test_lin_target():
    assert calibrate.lin_target(18) == pytest.approx(926.1)
    assert calibrate.lin_target(0, cycles=64) == pytest.approx(57.6)


# =============================================================================
# LIN procedure on a part from its charge balance
# =============================================================================

def sensor(x):
    return C0 * (1 - ALPHA * x) / (1 - x)


def lin_part(residue=11.7e-15, unit=0.8e-12, step=10e-15, ch=1.2e-12, cycles=1024):
    """LIN count g N (C - Cc) / (C - g Calpha) less Ch's step, rounded as the loop does."""
    def count(x, trima):
        reference = sensor(x) - GAIN * (unit + trima * step)
        return int(np.floor(GAIN * (cycles * residue + cycles * (sensor(x) - C0) - ch) / reference + 0.5))
    return count


def test_lin_procedure_matches_a_full_search():
    part = lin_part()
    found = calibrate.calibrate_lin(30, part)
    # m0 = 1.2 (1024 * 11.7 fF - 1.2 pF) / (2 pF - 1.2 Calpha), with Calpha 1.07 pF at code 27
    assert found.zero_first == 18
    assert found.target == pytest.approx(921.6 + 18 / 4)
    full = [part(0.75, code) for code in range(64)]
    best = int(np.argmin([abs(count - found.target) for count in full]))
    assert (found.trima, found.full_count) == (best, full[best])
    assert found.zero_count == part(0.0, best)
    assert found.trim == 30


def test_lin_procedure_reads_the_zero_again():
    # Calpha 60 fF low: the trim moves away from the design's code, and m0 with it
    part = lin_part(unit=0.74e-12)
    again = calibrate.calibrate_lin(30, part)
    once = calibrate.calibrate_lin(30, part, reread=False)
    assert again.trima == once.trima
    assert again.trima > calibrate.TRIMA_START + 4
    assert once.zero_count == once.zero_first
    assert again.zero_count != again.zero_first


def test_lin_procedure_fails_when_full_scale_is_not_above_zero():
    with pytest.raises(CalibrationError):
        calibrate.calibrate_lin(30, lambda x, trima: 900 + 4 * trima if x == 0 else 930)


# =============================================================================
# Linear mode, two points
# =============================================================================

def test_two_point():
    found = calibrate.two_point(5, 927)
    assert (found.zero_count, found.cal_count, found.cal_x) == (5, 927, 0.75)
    assert calibrate.two_point(5, 1020, cal_x=0.7475).cal_x == 0.7475


@pytest.mark.parametrize("arguments", [
    dict(zero_count=5, cal_count=1023, over=True),
    dict(zero_count=5, cal_count=5),
    dict(zero_count=5, cal_count=900, cal_x=0.8),
    dict(zero_count=5, cal_count=900, cal_x=0.0),
])
def test_two_point_bad_input_fails(arguments):
    with pytest.raises(CalibrationError):
        calibrate.two_point(**arguments)
