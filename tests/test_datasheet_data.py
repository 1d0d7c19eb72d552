# =============================================================================
# test_datasheet_data.py    Tests of the datasheet's curve measurements
# =============================================================================

import numpy as np
import pytest

import datasheet_data
from wavedata import DataError


# -----------------------------------------------------------------------------
# Deviation from the best line
# -----------------------------------------------------------------------------

def bump_residual(size, index, points):
    """Least-squares residual of a lone bump at index on points evenly spaced."""
    mean = (points - 1) / 2
    spread = sum((k - mean) ** 2 for k in range(points))
    return size * (1 - 1 / points - (index - mean) ** 2 / spread)


def test_deviation_of_one_bump():
    delta = np.arange(10.0)
    counts = 3 * delta + 5
    counts[6] += 1.0
    found = datasheet_data.deviations(delta, counts)
    assert np.argmax(found) == 6
    assert found[6] == pytest.approx(bump_residual(1.0, 6, 10), abs=1e-9)
    assert found[6] == pytest.approx(0.873, abs=0.001)
    assert abs(found[0]) < 0.2


def test_deviation_sign_follows_the_bump():
    delta = np.arange(10.0)
    counts = 3 * delta + 5
    counts[2] -= 2.0
    found = datasheet_data.deviations(delta, counts)
    assert np.argmin(found) == 2
    assert found[2] == pytest.approx(bump_residual(-2.0, 2, 10), abs=1e-9)
    assert found[2] == pytest.approx(-1.648, abs=0.001)


def test_deviation_refuses_falling_or_short_or_garbled_input():
    with pytest.raises(DataError):
        datasheet_data.deviations([0, 1, 2, 3], [9, 6, 3, 0])
    with pytest.raises(DataError):
        datasheet_data.deviations([0, 1], [0, 1])
    with pytest.raises(DataError):
        datasheet_data.deviations([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(DataError):
        datasheet_data.deviations([0, 1, 2], [0, 1])


# -----------------------------------------------------------------------------
# Pressure error
# -----------------------------------------------------------------------------

def exact_counts(x, zero):
    """1024-cycle counts that the linearization maps back onto x, before rounding."""
    x = np.asarray(x)
    return zero + 1024 * (1 - 0.64) * x / (1 - x) / 1.2


def test_pressure_error_of_exact_counts_is_quantization_only():
    x = np.linspace(0, 0.75, 31)
    counts = np.round(exact_counts(x, 5))
    found = datasheet_data.pressure_errors(x, counts, 5)
    assert np.max(np.abs(found)) < 0.5


def test_pressure_error_sign_of_a_high_count():
    x = np.array([0.0, 0.3, 0.6])
    counts = np.round(exact_counts(x, 5))
    counts[1] += 10
    found = datasheet_data.pressure_errors(x, counts, 5)
    assert found[1] > 1.0
    assert found[1] == pytest.approx(1.81, abs=0.4)


def test_pressure_error_refuses_fractional_counts():
    with pytest.raises(DataError):
        datasheet_data.pressure_errors([0, 0.5], [5.5, 300], 5)


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def test_figures_reads_names_and_values(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("count_1 = 0\ncount_2 = 20\nerror_counts = 0.6\nnoise line\nerror_counts = 0.4\nfrac_1 = nan\n")
    found = datasheet_data.figures(log)
    assert found["count_2"] == 20
    assert found["error_counts"] == 0.4
    assert found["frac_1"] is None


def test_figures_refuses_missing_or_empty_log(tmp_path):
    with pytest.raises(DataError):
        datasheet_data.figures(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("ngspice stopped\n")
    with pytest.raises(DataError):
        datasheet_data.figures(empty)


def test_zero_grid_names(tmp_path):
    run = tmp_path
    lines = ["trim_code = 36"]
    for vdd in ("2v7", "3v3", "3v6"):
        for temp, count in (("m40", 5), ("27", 4), ("125", 3)):
            lines.append(f"zero_count_{vdd}_{temp} = {count}")
            lines.append(f"zero_frac_{vdd}_{temp} = {count + 0.25}")
    (run / "command.log").write_text("\n".join(lines) + "\n")
    found = datasheet_data.zero_grid_record(run)
    cold = [point for point in found["points"] if point["vdd"] == 3.6 and point["temp"] == -40][0]
    assert cold["count"] == 5 and cold["fraction"] == 5.25
    assert {point["temp"] for point in found["points"]} == {-40.0, 27.0, 125.0}


def test_zero_grid_refuses_too_few_points(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 36\nzero_count_3v3_27 = 5\n")
    with pytest.raises(DataError):
        datasheet_data.zero_grid_record(tmp_path)


def test_conversion_record_refuses_a_missing_count(tmp_path):
    lines = [f"{key}_{index} = 1" for key in ("count", "error", "frac") for index in (1, 2)]
    (tmp_path / "command.log").write_text("\n".join(lines + ["count_3 = nan", "error_3 = 1", "frac_3 = 1",
                                                             "error_counts = 1"]) + "\n")
    with pytest.raises(DataError):
        datasheet_data.conversion_record(tmp_path, None, None)


def test_conversion_record_at_the_stretch_clock(tmp_path):
    lines = [f"{key}_{index} = {index}" for key in ("count", "error", "frac") for index in (1, 2, 3)]
    (tmp_path / "command.log").write_text("\n".join(lines + ["error_counts = 3"]) + "\n")
    found = datasheet_data.conversion_record(tmp_path, None, None)
    assert found["count"] == [1, 2, 3] and found["error_counts"] == 3
