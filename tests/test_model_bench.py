# =============================================================================
# test_model_bench.py    Model figures at one corner
# =============================================================================

import json
import sys
import types
from pathlib import Path

import pytest

import model_bench
from wavedata import DataError, main_guard

CASES = Path(__file__).parent / "cases"


def made_up():
    """Block figures typed in by hand to look like a typical corner, not measured by any bench."""
    return json.loads((CASES / "blocks_lin_tt.json").read_text())


def with_offset(blocks, seed, shift, temp=None):
    for entry in blocks["offsets"]:
        if entry["seed"] == seed and (temp is None or entry["temp"] == temp):
            entry["vos"] += shift
    return blocks


# =============================================================================
# Figures of the made-up case
# =============================================================================

def test_trim_code_nearest_five():
    # (1.999594 - 1.6008 - 0.0021 - 5 * 2.4005 / 1024) pF / 10 fF = 38.497
    code, predicted = model_bench.trim_code(made_up())
    assert code == 38
    assert predicted == pytest.approx(7.121, abs=0.002)
    blocks = made_up()
    for entry in blocks["zero"]:
        entry["q_zero"] -= 2.1e-15
    code, predicted = model_bench.trim_code(blocks)
    assert (code, predicted) == (38, pytest.approx(6.225, abs=0.002))
    blocks["zero"][4]["q_zero"] -= 8e-15
    assert model_bench.trim_code(blocks) == (37, pytest.approx(7.078, abs=0.002))


def test_made_up_case(tmp_path):
    found, failures = model_bench.figures(made_up(), tmp_path)
    assert failures == []
    assert found["trim_code"] == 38
    assert found["zero_count"] == 7
    assert found["ovr_x"] == pytest.approx(0.7675, abs=0.002)
    assert 0.5 < found["inl_counts"] < 2
    assert 0 < found["zero_drift_counts"] < 2
    assert 0.1 < found["pressure_error_pct"] < 1.5
    assert found["zero_least_count"] > 0


def test_calibration_of_the_made_up_case(tmp_path):
    found, _ = model_bench.figures(made_up(), tmp_path)
    assert found["cal_trim_code"] == found["trim_code"] == 38
    assert found["cal_zero_count"] == found["zero_count"] == 7
    assert found["pressure_cal_x"] == 0.75
    assert found["pressure_cal_count"] == 931
    # 7 counts of 1024 against 2.4 pF are 16.4 fF, four times that in LIN counts less Ch's two
    assert found["lin_zero_first"] == 27
    assert found["lin_target"] == pytest.approx(921.6 + 27 / 4)
    assert abs(found["lin_full_count"] - found["lin_target"]) <= 2
    assert found["lin_trima_code"] == 26
    assert found["lin_trima_saturated"] == 0
    assert 0.05 < found["lin_pressure_pct"] < 0.5
    assert 0.05 < found["pressure_cal_pct"] < 0.5
    assert found["a_ch"] == 0.1665


def test_lin_zero_read_again(tmp_path):
    # 60 fF less of Calpha moves the trim 6 codes away from the design's 27
    blocks = made_up()
    blocks["calpha"] -= 60e-15
    found, _ = model_bench.figures(blocks, tmp_path)
    assert found["lin_trima_code"] == 32
    assert found["lin_zero_count"] != found["lin_zero_first"]
    assert found["lin_pressure_zero_first_pct"] > found["lin_pressure_pct"]


def test_cha_of_three_units_saturates_the_lin_calibration(tmp_path, monkeypatch, capsys):
    # 9 units of 12 off S: code 0 already reads above 0.9 N, so the trim stops at code 0 and LIN misses
    blocks = made_up()
    blocks["a_ch"] = 0.25
    found, failures = model_bench.figures(blocks, tmp_path)
    assert failures == []
    assert found["lin_trima_code"] == 0 and found["lin_trima_saturated"] == 1
    assert found["lin_full_count"] > found["lin_target"] + 2
    assert found["lin_pressure_pct"] > 1.5
    assert found["pressure_cal_pct"] < 0.5
    code, lines = run_main(tmp_path, monkeypatch, capsys, blocks)
    assert code == 0
    assert lines["lin_trima_saturated"] == "1" and float(lines["lin_pressure_pct"]) > 1.5


def test_cha_of_one_unit_misses_lin_with_and_without_saturation(tmp_path):
    # 11 units of 12 off S: the trim still reaches the target near the top code, and LIN misses by its bow
    blocks = made_up()
    blocks["a_ch"] = 1 / 12
    found, failures = model_bench.figures(blocks, tmp_path / "reached")
    assert failures == []
    assert found["lin_trima_code"] == 60 and found["lin_trima_saturated"] == 0
    assert found["lin_pressure_pct"] > 1.5

    # with Calpha 40 fF low as well, code 63 reads below the target
    blocks["calpha"] -= 40e-15
    found, failures = model_bench.figures(blocks, tmp_path / "saturated")
    assert failures == []
    assert found["lin_trima_code"] == 63 and found["lin_trima_saturated"] == 1
    assert found["lin_full_count"] < found["lin_target"] - 2
    assert found["lin_pressure_pct"] > 1.5


def test_gain_slip_moves_the_pressure_error(tmp_path):
    blocks = made_up()
    blocks["q_a1"] = [charge * 11 / 12 for charge in blocks["q_a1"]]
    found, failures = model_bench.figures(blocks, tmp_path)
    assert found["pressure_error_pct"] == pytest.approx(2.9, abs=0.15)


def test_over_range_inside_the_span(tmp_path):
    # the array's units at 0.9 of their value, as at cap bcs
    blocks = made_up()
    for key in ("cr", "q_cr", "calpha"):
        blocks[key] *= 0.9
    found, _ = model_bench.figures(blocks, tmp_path)
    assert 0.7 < found["ovr_x"] < 0.75
    assert found["inl_counts"] < 2

    # The linear mode is calibrated at the highest point below over range,
    # and LIN's Calpha trim makes up the 80 fF that its units lost.
    assert found["ovr_x"] - 0.0025 <= found["pressure_cal_x"] < found["ovr_x"]
    assert found["pressure_cal_pct"] < 0.5
    assert found["pressure_error_pct"] > 3
    assert found["lin_trima_code"] == pytest.approx(26 + 8, abs=1)
    assert found["lin_pressure_pct"] < 0.5


def test_each_seed_trimmed_from_its_own_zero(tmp_path):
    # seed 2 at 27 C is 2.54 mV below nominal, 26.9 fC on 10.6 pF, 2.69 trim units
    blocks = with_offset(made_up(), 2, -2e-3)
    assert model_bench.trim_code(blocks, seed=2) == (36, pytest.approx(4.17, abs=0.01))
    found, failures = model_bench.figures(blocks, tmp_path)
    assert found["zero_least_count_nominal_code"] == 0
    assert found["zero_least_count"] >= 3
    assert failures == []


def test_zero_count_of_zero_fails(tmp_path):
    found, failures = model_bench.figures(with_offset(made_up(), 2, -1.5e-3, temp=125), tmp_path)
    assert found["zero_least_count"] == 0
    assert found["zero_drift_counts"] > 6
    assert failures


# =============================================================================
# Worst cases in either order
# =============================================================================

def test_best_line_deviation():
    assert model_bench.best_line_deviation([0, 1, 2, 3, 4], [0, 1, 3, 3, 4]) == pytest.approx(0.8)
    assert model_bench.best_line_deviation([4, 3, 2, 1, 0], [4, 3, 3, 1, 0]) == pytest.approx(0.8)
    assert model_bench.best_line_deviation([0, 1, 2, 3, 4], [0, 1, 2, 3, 5]) == pytest.approx(0.4)
    assert model_bench.best_line_deviation([0, 1, 2, 3, 4], [1, 1, 2, 3, 4]) == pytest.approx(0.4)
    with pytest.raises(DataError):
        model_bench.best_line_deviation([0, 1], [0, 1])


def test_drift_worst_seed_in_either_order(tmp_path):
    # 0.5 mV more at 125 C on 10.6 pF is 5.3 fC, 2.26 counts of 1024
    first, _ = model_bench.figures(with_offset(made_up(), 1, 0.5e-3, temp=125), tmp_path)
    last, _ = model_bench.figures(with_offset(made_up(), 5, 0.5e-3, temp=125), tmp_path)
    plain, _ = model_bench.figures(made_up(), tmp_path)
    assert first["zero_drift_counts"] > 2
    assert first["zero_drift_counts"] > plain["zero_drift_counts"] + 1
    assert last["zero_drift_counts"] > plain["zero_drift_counts"] + 1
    assert first["zero_drift_counts"] != last["zero_drift_counts"]


# =============================================================================
# Missing figures
# =============================================================================

@pytest.mark.parametrize("change", [
    lambda blocks: blocks.pop("zero"),
    lambda blocks: blocks.pop("offsets"),
    lambda blocks: blocks.update(zero=[entry for entry in blocks["zero"] if entry["temp"] != 125 or entry["vdd"] != 3.6]),
    lambda blocks: blocks.update(offsets=[entry for entry in blocks["offsets"] if entry["seed"] != 0]),
    lambda blocks: blocks.update(offsets=[entry for entry in blocks["offsets"] if entry["seed"] == 0]),
    lambda blocks: blocks.update(offsets=blocks["offsets"][:-3]),
    lambda blocks: blocks["zero"][0].update(q_zero=None),
    lambda blocks: blocks.pop("q_zero"),
    lambda blocks: blocks.pop("q_d"),
    lambda blocks: blocks.update(a_ch=None),
])
def test_missing_figure_fails(tmp_path, change):
    blocks = made_up()
    change(blocks)
    with pytest.raises(DataError):
        model_bench.figures(blocks, tmp_path)


# =============================================================================
# Command
# =============================================================================

def run_main(tmp_path, monkeypatch, capsys, blocks, corner="tt"):
    bench = types.ModuleType("blocks")
    bench.measure = lambda folder, environment, drift: blocks
    monkeypatch.setitem(sys.modules, "blocks", bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    code = 0
    try:
        main_guard(model_bench.main)
    except SystemExit as stop:
        code = stop.code
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, lines


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    code, lines = run_main(tmp_path, monkeypatch, capsys, made_up())
    assert code == 0
    for name in ("inl_counts", "pressure_error_pct", "zero_drift_counts", "ovr_x", "zero_count",
                 "lin_pressure_pct", "pressure_cal_pct", "lin_trima_code", "lin_zero_count", "lin_full_count"):
        assert float(lines[name]) >= 0


def test_command_fails_on_a_zero_count_of_zero(tmp_path, monkeypatch, capsys):
    code, lines = run_main(tmp_path, monkeypatch, capsys, with_offset(made_up(), 2, -1.5e-3, temp=125))
    assert code == 1
    assert lines["zero_least_count"] == "0"


def test_command_fails_on_another_corner(tmp_path, monkeypatch, capsys):
    code, lines = run_main(tmp_path, monkeypatch, capsys, made_up(), corner="ss_cold")
    assert code == 1
    assert lines == {}


def test_command_fails_without_block_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "blocks", None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(model_bench.main)
    assert stop.value.code == 1
