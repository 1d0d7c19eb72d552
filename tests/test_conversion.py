# =============================================================================
# test_conversion.py    Counts read from a conversion record
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

import conversion
from helpers import write_table
from wavedata import DataError

HIGH = 1.2
TIME = np.arange(0, 300e-6, 50e-9)


def record(counts, overs=None, done_at=(80e-6, 160e-6, 240e-6)):
    """DONE pulses of 20 us, each with its count on the bus before DONE rises."""
    columns = {"time": TIME, "v(done)": np.zeros_like(TIME), "v(ovr)": np.zeros_like(TIME)}
    bits = np.zeros((10, len(TIME)))
    for index, (count, when) in enumerate(zip(counts, done_at)):
        window = (TIME >= when) & (TIME < when + 20e-6)
        columns["v(done)"][window] = HIGH
        if overs and overs[index]:
            columns["v(ovr)"][window | (TIME >= when + 20e-6)] = HIGH
        later = TIME >= when - 1e-9
        for bit in range(10):
            bits[bit][later] = HIGH * ((count >> bit) & 1)
    for bit in range(10):
        columns[f"v(count{bit})"] = bits[bit]
    return columns


def test_known_counts(tmp_path):
    table = conversion.read_table(write_table(tmp_path / "conv.dat", record([0, 19, 512])))
    assert conversion.results(table, HIGH) == [(0, 0), (19, 0), (512, 0)]


def test_bit_order_matters(tmp_path):
    table = conversion.read_table(write_table(tmp_path / "conv.dat", record([1, 2, 64])))
    assert [count for count, _ in conversion.results(table, HIGH)] == [1, 2, 64]


def test_over_range_flag(tmp_path):
    table = conversion.read_table(write_table(tmp_path / "conv.dat", record([3, 64, 5], overs=[0, 1, 0])))
    assert [over for _, over in conversion.results(table, HIGH)] == [0, 1, 1]


def figures(tmp_path, monkeypatch, capsys, counts, expected, overs=None):
    write_table(tmp_path / "conv.dat", record(counts, overs))
    (tmp_path / "run.log").write_text("".join(f"expected_{n} = {value}\n" for n, value in enumerate(expected, 1)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(HIGH))
    conversion.main()
    return [line.split(" = ") for line in capsys.readouterr().out.splitlines()]


def run(tmp_path, monkeypatch, capsys, counts, expected):
    lines = figures(tmp_path, monkeypatch, capsys, counts, expected)
    return [float(value) for name, value in lines if name == "error_counts"]


def test_errors_each_conversion(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, [0, 20, 58], [0.27, 19.47, 57.87]) == pytest.approx([0.27, 0.53, 0.13])


def test_error_is_absolute_both_ways(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, [2, 17, 58], [0.27, 19.47, 59.9]) == pytest.approx([1.73, 2.47, 1.9])


def test_unfinished_conversion_gives_no_value(tmp_path, monkeypatch, capsys):
    errors = run(tmp_path, monkeypatch, capsys, [0, 20], [0.27, 19.47, 57.87])
    assert errors[:2] == pytest.approx([0.27, 0.53]) and np.isnan(errors[2])


def test_over_range_reads_full_scale_with_its_flag(tmp_path, monkeypatch, capsys):
    lines = figures(tmp_path, monkeypatch, capsys, [64, 19], [109.3, 19.47], overs=[1, 0])
    named = dict(lines)
    assert float(named["count_1"]) == 64 and float(named["ovr_1"]) == 1
    assert float(named["count_2"]) == 19
    errors = [float(value) for name, value in lines if name == "error_counts"]
    assert errors == pytest.approx([45.3, 0.47])
    assert float(named["error_1"]) == pytest.approx(45.3) and float(named["error_2"]) == pytest.approx(0.47)


def test_full_scale_error_both_ways(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, [62, 64], [64.39, 66.0]) == pytest.approx([2.39, 2.0])
    capsys.readouterr()
    assert run(tmp_path, monkeypatch, capsys, [64, 62], [66.0, 64.39]) == pytest.approx([2.0, 2.39])


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(HIGH))
    with pytest.raises(DataError):
        conversion.main()
    write_table(tmp_path / "conv.dat", record([0, 20, 58]))
    shutil.copy(Path(__file__).parent / "cases" / "run_expected_gap.log", tmp_path / "run.log")
    with pytest.raises(DataError):
        conversion.main()
    (tmp_path / "run.log").write_text("expected_1 = 0.3\nexpected_2 = 19.4\nexpected_3 = 57.9\n")
    columns = record([0, 20, 58])
    del columns["v(count3)"]
    write_table(tmp_path / "conv.dat", columns)
    with pytest.raises(DataError):
        conversion.main()
