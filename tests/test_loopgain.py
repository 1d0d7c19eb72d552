# =============================================================================
# test_loopgain.py    Phase margin from a return ratio
# =============================================================================

import numpy as np
import pytest

import loopgain
from helpers import write_table
from wavedata import DataError

FREQUENCY = np.logspace(0, 9, 400)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T| = 1 solved on a fine grid, phase from the closed form
    grid = np.logspace(0, 10, 2_000_001)
    magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
    unity = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


def test_single_pole_is_90_degrees():
    margin, unity = loopgain.phase_margin(FREQUENCY, 1e4 / (1 + 1j * FREQUENCY / 1e2))
    assert margin == pytest.approx(90, abs=0.5)
    assert unity == pytest.approx(1e6, rel=0.03)


@pytest.mark.parametrize("second", [3e5, 1e6, 3e6])
def test_two_poles_known_answer(second):
    wanted, unity_wanted = exact_margin(1e4, 1e2, second)
    margin, unity = loopgain.phase_margin(FREQUENCY, two_pole(1e4, 1e2, second))
    assert margin == pytest.approx(wanted, abs=0.5)
    assert unity == pytest.approx(unity_wanted, rel=0.03)


def test_margins_differ_in_order():
    low = loopgain.phase_margin(FREQUENCY, two_pole(1e4, 1e2, 3e5))[0]
    high = loopgain.phase_margin(FREQUENCY, two_pole(1e4, 1e2, 3e6))[0]
    assert low < 40 < 70 < high


def test_positive_feedback_has_no_margin():
    assert loopgain.phase_margin(FREQUENCY, -two_pole(1e4, 1e2, 1e6)) == (None, None)


def test_gain_below_one_has_no_margin():
    assert loopgain.phase_margin(FREQUENCY, two_pole(0.5, 1e2, 1e6)) == (None, None)


def test_every_file_is_printed(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "loop_transfer.dat", {"frequency": FREQUENCY, "t": two_pole(1e4, 1e2, 3e6)})
    write_table(tmp_path / "loop_reset.dat", {"frequency": FREQUENCY, "t": two_pole(1e4, 1e2, 3e5)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loopgain.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("pm_deg"))
    assert float(lines["pm_reset_deg"]) < float(lines["pm_transfer_deg"])


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError):
        loopgain.main()
    (tmp_path / "loop_bad.dat").write_text((__import__("pathlib").Path(__file__).parent / "cases" / "loop_garbled.dat").read_text())
    with pytest.raises(DataError):
        loopgain.main()
