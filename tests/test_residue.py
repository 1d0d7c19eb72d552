# =============================================================================
# test_residue.py    Residue after the last counted strobe
# =============================================================================

import numpy as np
import pytest

import residue
from helpers import ANALOG, LAST, LOGIC, PERIOD, STEP, TIME, write_table
from helpers import residue_record as record
from wavedata import DataError, read_table


def strobes(tmp_path, columns):
    return residue.last_strobes(read_table(write_table(tmp_path / "conv.dat", columns)), LOGIC, ANALOG)


def test_state_after_last_counted_integration(tmp_path):
    found = strobes(tmp_path, record())
    assert len(found) == 1
    state = found[0]
    assert state.strobe == pytest.approx(19 * PERIOD + 6e-9, abs=STEP)
    assert state.residue == pytest.approx(0.1, abs=1e-6)
    assert state.decision == 1
    assert state.reference == pytest.approx(1.0)


def test_residue_is_read_above_reference(tmp_path):
    state = strobes(tmp_path, record(reference=0.9))[0]
    assert state.residue == pytest.approx(0.1, abs=1e-6) and state.reference == pytest.approx(0.9)


def test_later_strobe_gives_later_state(tmp_path):
    state = strobes(tmp_path, record(strobe_delay=40e-9))[0]
    assert state.strobe == pytest.approx(19 * PERIOD + 40e-9, abs=STEP)
    assert state.residue == pytest.approx(0.1, abs=1e-6) and state.decision == 1


def test_fractional_count_known_answer():
    # 13 - 1 + 0.5 + 0.1 V x 9.6 pF / (2.4 pF x 1 V)
    assert residue.fractional_count(13, 1, 0.1, 9.6e-12, 2.4e-12, 1.0) == pytest.approx(12.9)
    assert residue.fractional_count(13, 0, -0.05, 9.6e-12, 2.4e-12, 1.0) == pytest.approx(13.3)
    assert residue.fractional_count(13, 1, 0.1, 9.6e-12, 2.4e-12, 0.8) == pytest.approx(13.0)


def test_fractional_count_refuses_bad_values():
    with pytest.raises(DataError):
        residue.fractional_count(13, 1, 0.1, 0.0, 2.4e-12, 1.0)
    with pytest.raises(DataError):
        residue.fractional_count(13, 2, 0.1, 9.6e-12, 2.4e-12, 1.0)
    with pytest.raises(DataError):
        residue.fractional_count(13, 1, 0.1, 9.6e-12, float("nan"), 1.0)


def test_missing_or_garbled_record_fails(tmp_path):
    columns = record()
    del columns["v(xdut.p2)"]
    with pytest.raises(DataError):
        strobes(tmp_path, columns)
    with pytest.raises(DataError):
        strobes(tmp_path, record(done_at=1.0))
    with pytest.raises(DataError):
        strobes(tmp_path, record(done_at=LAST * PERIOD + 0.4 * PERIOD))
    columns = record()
    columns["v(xdut.p2)"] = np.zeros_like(TIME)
    with pytest.raises(DataError):
        strobes(tmp_path, columns)
    (tmp_path / "conv.dat").write_text("time v(done)\n0 0\n1e-9 garbled\n2e-9 0\n")
    with pytest.raises(DataError):
        read_table(tmp_path / "conv.dat")
