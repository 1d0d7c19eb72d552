# =============================================================================
# test_conv64.py    Decks, run checks and figures of the conv64 command
# =============================================================================

import numpy as np
import pytest

import conv64
from helpers import ANALOG, LAST, LOGIC, TIME, residue_record, write_table
from wavedata import DataError

LOG = "expected_1 = 1.29e+01\nlin_mode = 0\nci_farad = 9.6e-12\ncr_farad = 2.4e-12\nstop_time = 2.39e-05\n"


def conversion_folder(tmp_path, count=13, log=LOG, end=None):
    """A run folder with one conversion that ends with the given count."""
    columns = residue_record()
    done = columns["v(done)"] > LOGIC / 2
    for bit in range(10):
        columns[f"v(count{bit})"] = np.where(done, LOGIC * ((count >> bit) & 1), 0.0)
    columns["v(ovr)"] = np.zeros_like(TIME)
    if end is not None:
        columns = {name: values[TIME <= end] for name, values in columns.items()}
    write_table(tmp_path / "conv.dat", columns)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_outcome_known_answer(tmp_path):
    found = conv64.outcome(conversion_folder(tmp_path), LOGIC, ANALOG)
    assert (found.count, found.over) == (13, 0)
    assert found.expected == pytest.approx(12.9)
    assert found.fraction == pytest.approx(12.9)


def test_fraction_follows_count(tmp_path):
    assert conv64.outcome(conversion_folder(tmp_path, count=20), LOGIC, ANALOG).fraction == pytest.approx(19.9)


def test_finished_run_passes(tmp_path):
    conv64.check_run(conversion_folder(tmp_path), 0)


def test_failed_or_short_run_fails(tmp_path):
    folder = conversion_folder(tmp_path)
    with pytest.raises(DataError):
        conv64.check_run(folder, 1)
    (folder / "run.log").write_text(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.55e-05\n")
    with pytest.raises(DataError):
        conv64.check_run(folder, 0)
    (folder / "run.log").write_text(LOG + "Error: measure  expected_1 failed!\n")
    with pytest.raises(DataError):
        conv64.check_run(folder, 0)
    folder = conversion_folder(tmp_path, end=(LAST - 2) * 1e-6)
    with pytest.raises(DataError):
        conv64.check_run(folder, 0)
    with pytest.raises(DataError):
        conv64.outcome(folder, LOGIC, ANALOG)
    (folder / "run.log").unlink()
    with pytest.raises(DataError):
        conv64.check_run(folder, 0)


def test_missing_capacitance_fails(tmp_path):
    with pytest.raises(DataError):
        conv64.outcome(conversion_folder(tmp_path, log="expected_1 = 12.9\ncr_farad = 2.4e-12\n"), LOGIC, ANALOG)
    with pytest.raises(DataError):
        conv64.outcome(conversion_folder(tmp_path, log=LOG.replace("9.6e-12", "garbled")), LOGIC, ANALOG)


def test_lin_run_has_no_fraction(tmp_path):
    found = conv64.outcome(conversion_folder(tmp_path, count=52, log=LOG.replace("lin_mode = 0", "lin_mode = 1")),
                           LOGIC, ANALOG)
    assert (found.count, found.expected, found.fraction) == (52, pytest.approx(12.9), None)


def test_missing_or_garbled_mode_fails(tmp_path):
    with pytest.raises(DataError):
        conv64.outcome(conversion_folder(tmp_path, log=LOG.replace("lin_mode = 0\n", "")), LOGIC, ANALOG)
    with pytest.raises(DataError):
        conv64.outcome(conversion_folder(tmp_path, log=LOG.replace("lin_mode = 0", "lin_mode = on")), LOGIC, ANALOG)


def test_mode_and_position_from_row(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LIN", raising=False)
    monkeypatch.delenv("SIGNOFF_XPOS", raising=False)
    assert not conv64.lin_mode() and conv64.positions() == (0, 0.5, 0.75)
    monkeypatch.setenv("SIGNOFF_LIN", "1.0")
    monkeypatch.setenv("SIGNOFF_XPOS", "0.75")
    assert conv64.lin_mode() and conv64.positions() == (0.75,)
    monkeypatch.setenv("SIGNOFF_LIN", "0")
    assert not conv64.lin_mode()
    for name, text in (("SIGNOFF_LIN", "2"), ("SIGNOFF_LIN", "yes"), ("SIGNOFF_XPOS", "1.5"), ("SIGNOFF_XPOS", "top")):
        monkeypatch.setenv("SIGNOFF_LIN", "1")
        monkeypatch.setenv("SIGNOFF_XPOS", "0.5")
        monkeypatch.setenv(name, text)
        with pytest.raises(DataError):
            conv64.lin_mode()
            conv64.positions()


def test_clock_from_row(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    assert conv64.clock_frequency() == 1e6
    monkeypatch.setenv("SIGNOFF_FCLK", "2000000.0")
    assert conv64.clock_frequency() == 2e6
    monkeypatch.setenv("SIGNOFF_FCLK", "fast")
    with pytest.raises(DataError):
        conv64.clock_frequency()


def test_deck_sets_clock_after_body():
    text = conv64.deck(2, 3, 0.5, "/run/header.spice", "/run/cells.spice", 2e6, True)
    lines = text.splitlines()
    assert lines[0].startswith("* conv64") and lines[0].endswith("in LIN")
    assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
    body = next(n for n, line in enumerate(lines) if line.endswith("bench/common/conv64.sp"))
    assert lines.index(".param xpos = 0.5") < body < lines.index(".param fclk = 2000000")
    assert body < lines.index(".param lin = 1")
    assert ".param lin = 0" in conv64.deck(1, 3, 0, "/h", "/n", 1e6, False).splitlines()


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def transistor(count, fraction):
    return conv64.Outcome(count, 0, fraction, fraction)


def test_agreement_known_answer():
    transistors = [transistor(0, 0.31), transistor(19, 19.50), transistor(58, 57.86)]
    models = [conv64.model.Result(0, 0, 0.30), conv64.model.Result(20, 0, 19.40), conv64.model.Result(58, 0, 57.90)]
    counts, residues = conv64.agreement(transistors, models)
    assert counts == 1
    assert residues == pytest.approx(0.10 * 16)


def test_agreement_takes_the_worst_in_either_order():
    transistors = [transistor(10, 10.0), transistor(30, 30.0)]
    near, far = conv64.model.Result(10, 0, 10.05), conv64.model.Result(32, 0, 29.8)
    assert conv64.agreement(transistors, [near, far]) == (2, pytest.approx(0.2 * 16))
    assert conv64.agreement(transistors[::-1], [far, near]) == (2, pytest.approx(0.2 * 16))


def test_agreement_needs_every_result():
    with pytest.raises(DataError):
        conv64.agreement([transistor(1, 1.0)], [])


def test_model_code_must_match_the_conversions():
    with pytest.raises(DataError):
        conv64.model_outcomes({"code": 12}, 13, "unused")


def test_lin_agreement_has_counts_only():
    transistors = [conv64.Outcome(58, 0, 57.96, None)]
    assert conv64.agreement(transistors, [conv64.model.Result(57, 0, 57.4)]) == (1, None)
    assert conv64.agreement(transistors, [conv64.model.Result(60, 0, 59.9)]) == (2, None)
