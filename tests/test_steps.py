# =============================================================================
# test_steps.py    Integrator step ratio from a synthetic record
# =============================================================================

import numpy as np
import pytest

import steps
from helpers import write_table
from wavedata import DataError

PERIOD = 1e-6
ANALOG, LOGIC = 3.3, 1.2
DELTA_LOW, DELTA_HIGH, REFERENCE, HALF = 0.012 / 9.6, 2.172 / 9.6, 0.25, 0.125


def record(x_pattern, swap=False):
    """An idle cycle and a conversion: CLK high is phi1, the output steps in phi1, D from the level before each step."""
    samples = 200
    time = np.arange(len(x_pattern) * samples) * (PERIOD / samples)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, LOGIC, 0.0)
    out, xsel, cr, ch, d = (np.zeros_like(time) for _ in range(5))
    level = 1.0
    for cycle, x_high in enumerate(x_pattern):
        window = (time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)
        idle, first = cycle == 0, cycle == 1
        decision = (level > 1.0) and not first and not idle
        delta = DELTA_HIGH if x_high else DELTA_LOW
        if swap:
            delta = DELTA_LOW if x_high else DELTA_HIGH
        step = 0.0 if idle else delta - REFERENCE * decision - HALF * first
        # phi1 is the first half of each cycle here; the output moves during it
        out[window] = np.where(phase[window] < 0.5, level + step * phase[window] * 2, level + step)
        level += step
        xsel[window] = ANALOG * x_high
        cr[window] = ANALOG * (not first and not idle)
        ch[window] = ANALOG * first
        d[window] = ANALOG * decision
    # the sensor setting is read in the phi2 before each phi1
    xsel = np.roll(xsel, -(samples // 2))
    return {"time": time, "clk": clock, "out": out, "xsel": xsel, "cr_en": cr, "ch_en": ch, "d": d}


PATTERN = [1] * 10 + [0] * 6


def test_known_ratio(tmp_path):
    table = steps.read_table(write_table(tmp_path / "steps.dat", record(PATTERN)))
    ratio, half = steps.ratios(steps.classify(table, ANALOG))
    assert ratio == pytest.approx((DELTA_HIGH - DELTA_LOW) / REFERENCE, rel=1e-3)
    assert half == pytest.approx(0.5, rel=1e-2)


def test_swapped_sensor_changes_sign(tmp_path):
    table = steps.read_table(write_table(tmp_path / "steps.dat", record(PATTERN, swap=True)))
    ratio, _ = steps.ratios(steps.classify(table, ANALOG))
    assert ratio is None or ratio < 0


def test_missing_group_gives_no_value(tmp_path):
    table = steps.read_table(write_table(tmp_path / "steps.dat", record([1] * 20)))
    assert steps.ratios(steps.classify(table, ANALOG)) == (None, None)


def test_main_and_missing_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(ANALOG))
    monkeypatch.setenv("SIGNOFF_VDDD", str(LOGIC))
    with pytest.raises(DataError):
        steps.main()
    write_table(tmp_path / "steps.dat", record(PATTERN))
    steps.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ratio"]) == pytest.approx(0.9, abs=0.001)
    columns = record(PATTERN)
    del columns["d"]
    write_table(tmp_path / "steps.dat", columns)
    with pytest.raises(DataError):
        steps.main()


def signal_path_record(swap_order=False):
    """Two reset cycles, then x = 0.75 with Cr off and on, and x = 0 with Cr off, with the clock at VDDA level."""
    samples = 200
    plan = [(True, False, False, True), (True, False, False, True),
            (True, False, False, False), (True, True, True, False), (False, False, False, False),
            (False, False, False, True)]
    if swap_order:
        plan[2], plan[4] = plan[4], plan[2]
    time = np.arange(len(plan) * samples) * (PERIOD / samples)
    phase = (time % PERIOD) / PERIOD
    # phi2 is the first half of each cycle here, phi1 the second
    clock = np.where(phase < 0.5, 0.0, ANALOG)
    out, xsel, cr, d, rst = (np.zeros_like(time) for _ in range(5))
    level = 1.0
    for cycle, (x_high, cr_on, decision, reset) in enumerate(plan):
        window = (time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)
        step = 0.0 if reset else (DELTA_HIGH if x_high else DELTA_LOW) - REFERENCE * (cr_on and decision)
        out[window] = np.where(phase[window] < 0.5, level, level + step * (phase[window] - 0.5) * 2)
        level += step
        xsel[window] = ANALOG * x_high
        cr[window] = ANALOG * cr_on
        d[window] = ANALOG * decision
        rst[window] = ANALOG * reset
    return {"time": time, "clk": clock, "out": out, "xsel": xsel, "cr_en": cr,
            "ch_en": np.zeros_like(time), "d": d, "rst": rst}


def test_signal_path_ratio(tmp_path):
    table = steps.read_table(write_table(tmp_path / "steps.dat", signal_path_record()))
    found = steps.classify(table, ANALOG)
    assert [one["reset"] for one in found] == [True, False, False, False]
    ratio, half = steps.ratios(found)
    assert ratio == pytest.approx((DELTA_HIGH - DELTA_LOW) / REFERENCE, rel=1e-3)
    assert half is None


def test_signal_path_order_does_not_matter(tmp_path):
    table = steps.read_table(write_table(tmp_path / "steps.dat", signal_path_record(swap_order=True)))
    ratio, _ = steps.ratios(steps.classify(table, ANALOG))
    assert ratio == pytest.approx((DELTA_HIGH - DELTA_LOW) / REFERENCE, rel=1e-3)


def test_held_steps_reads_late_in_phi2():
    time = np.linspace(0, 4e-6, 4001)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 0.0, ANALOG)
    clock[0] = ANALOG
    # one volt a phi1, and in every other phi2 a disturbance that is gone by 0.6 of the phase
    out = np.floor(time / PERIOD) + np.clip((phase - 0.5) * 2, 0, 1)
    odd = np.floor(time / PERIOD) % 2 == 1
    out += np.where(odd & (phase < 0.5), 0.1 * np.clip(1 - phase / 0.3, 0, 1), 0.0)
    found = steps.held_steps(time, clock, out)
    assert [held.rise for held in found] == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=2e-9)
    assert [held.step for held in found] == pytest.approx([1.0, 1.0, 1.0], abs=1e-3)
    middle = steps.held_steps(time, clock, out, share=0.5)
    assert middle[0].step == pytest.approx(1.0 + 0.1 * (1 - 0.25 / 0.3), abs=2e-3)
    with pytest.raises(DataError):
        steps.held_steps(time[:1500], clock[:1500], out[:1500])
