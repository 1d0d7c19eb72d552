# =============================================================================
# test_settling.py    Start-up time after a supply ramp
# =============================================================================

import numpy as np
import pytest

import settling
from helpers import write_table
from wavedata import DataError

TIME = np.linspace(0, 100e-6, 20001)
SUPPLY = np.clip(TIME / 10e-6, 0, 1) * 3.3
RUNNING = np.full_like(TIME, -5e-6)


def current(delay, tau):
    rising = np.where(TIME > delay, 1 - np.exp(-(TIME - delay) / tau), 0)
    return -5e-6 * rising


def test_known_answer():
    # 90 % of the supply at 9 us; 5 % band reached 3 tau after 12 us
    seconds = settling.startup_time(TIME, SUPPLY, current(12e-6, 2e-6), RUNNING, 3.3)
    assert seconds == pytest.approx(12e-6 + 3 * 2e-6 - 9e-6, rel=0.01)


def test_slower_start_is_later():
    early = settling.startup_time(TIME, SUPPLY, current(10e-6, 1e-6), RUNNING, 3.3)
    late = settling.startup_time(TIME, SUPPLY, current(10e-6, 4e-6), RUNNING, 3.3)
    assert early < late


def test_stuck_bias_never_starts():
    assert settling.startup_time(TIME, SUPPLY, np.full_like(TIME, -1e-12), RUNNING, 3.3) is None


def test_wrong_sign_never_starts():
    assert settling.startup_time(TIME, SUPPLY, -current(10e-6, 1e-6), RUNNING, 3.3) is None


def test_dead_reference_fails():
    with pytest.raises(DataError):
        settling.startup_time(TIME, SUPPLY, current(10e-6, 1e-6), np.zeros_like(TIME), 3.3)


def test_main_prints_worst_of_files(tmp_path, monkeypatch, capsys):
    for name, tau in (("fast", 1e-6), ("slow", 3e-6)):
        write_table(tmp_path / f"startup_{name}.dat",
                    {"time": TIME, "v(vdda)": SUPPLY, "i(a)": current(10e-6, tau), "i(b)": RUNNING})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    settling.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("time_us"))
    assert float(lines["time_fast_us"]) == pytest.approx(4.0, abs=0.05)
    assert float(lines["time_slow_us"]) == pytest.approx(10.0, abs=0.05)


def test_missing_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(DataError):
        settling.main()
    write_table(tmp_path / "startup_fast.dat", {"time": TIME, "v(vdda)": SUPPLY})
    with pytest.raises(DataError):
        settling.main()
