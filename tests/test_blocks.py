# =============================================================================
# test_blocks.py    Block figures from synthetic signal-path records
# =============================================================================

import numpy as np
import pytest

import blocks
from helpers import write_table
from wavedata import DataError, read_table

PERIOD = blocks.PERIOD
ANALOG = 3.3
CI = 9.6e-12


def path_record(groups, steps, tail=0.0):
    """Clock at VDDA level and A2's output stepping in the phi1 of each planned integration.

    tail adds a disturbance early in every phi2 that is gone by 0.7 of the phase.
    """
    starts, last = blocks.timeline(groups)
    time = np.arange(0, (last + 0.6) * PERIOD, PERIOD / 400)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 0.0, ANALOG)
    clock[0] = ANALOG
    out = np.full_like(time, 1.0)
    for group, start in zip(groups, starts):
        level = 1.0
        for index, step in enumerate(steps[group.name]):
            begin = (start + index + 0.5) * PERIOD
            ramp = np.clip((time - begin) / (0.3 * PERIOD), 0, 1)
            window = (time >= begin) & (time < (start + len(steps[group.name]) + 0.6) * PERIOD)
            out[window] += step * ramp[window]
            level += step
    out += tail * np.where(phase < 0.35, 1 - phase / 0.35, 0.0)
    return {"time": time, "clk": clock, "out": out}


def test_timeline_spaces_groups_by_a_reset_cycle():
    groups = blocks.nominal_groups()
    starts, last = blocks.timeline(groups[1])
    assert starts == [2, 4, 6, 8]
    assert last == 11
    assert [group.name for group in groups[0]] == ["none", "x0", "x0.2", "x0.4", "half"]
    assert [group.name for group in groups[1]] == ["x0.6", "x0.65", "x0.7", "x0.75"]


def test_group_steps_known_answer(tmp_path):
    groups = blocks.nominal_groups()[1]
    wanted = {"x0.6": [0.11], "x0.65": [0.14], "x0.7": [0.18], "x0.75": [0.226, -0.024, -0.0235]}
    table = read_table(write_table(tmp_path / "path.dat", path_record(groups, wanted, tail=0.004)))
    found = blocks.group_steps(table, groups)
    for name, values in wanted.items():
        assert found[name] == pytest.approx(values, abs=2e-5)


def test_group_steps_missing_cycle(tmp_path):
    groups = blocks.nominal_groups()[1]
    wanted = {"x0.6": [0.11], "x0.65": [0.14], "x0.7": [0.18], "x0.75": [0.226, -0.024, -0.0235]}
    record = path_record(groups, wanted)
    keep = record["time"] < 8.4 * PERIOD
    table = read_table(write_table(tmp_path / "path.dat", {name: values[keep] for name, values in record.items()}))
    with pytest.raises(DataError):
        blocks.group_steps(table, groups)


def test_charges_known_answer():
    steps = {"none": [-0.2050], "x0": [-0.2038], "x0.2": [-0.1850], "x0.4": [-0.1540], "x0.6": [-0.0950],
             "x0.65": [-0.0690], "x0.7": [-0.0330], "x0.75": [0.0210, -0.2290], "half": [-0.3288]}
    ccomp, vref = 1.988e-12, 1.0002
    found = blocks.charges(steps, CI, ccomp, vref)
    assert found["q_a1"][0] == pytest.approx(CI * 0.0012)
    assert found["q_a1"][-1] == pytest.approx(CI * 0.2260)
    assert found["q_cr"] == pytest.approx(CI * 0.25)
    assert found["q_ch"] == pytest.approx(CI * 0.125)
    assert found["q_zero"] == pytest.approx(CI * -0.2050 + ccomp * vref)
    # the model's net charge at x = 0.75 with Cr applied is the measured second step
    net = found["q_a1"][-1] - ccomp * vref - found["q_cr"] + found["q_zero"]
    assert net / CI == pytest.approx(-0.2290)


def test_check_charges_catches_a_missed_decision():
    good = {"q_cr": 2.4031e-12, "q_ch": 1.1984e-12, "q_a1": [blocks.sensor(x) * 0.9996 for x in blocks.POSITIONS]}
    blocks.check_charges(good, 2.4012e-12, 1.2006e-12, 1.0)
    for key, value in (("q_cr", 1e-15), ("q_ch", 2.4e-12)):
        with pytest.raises(DataError):
            blocks.check_charges(dict(good, **{key: value}), 2.4012e-12, 1.2006e-12, 1.0)
    swapped = dict(good, q_a1=good["q_a1"][::-1])
    with pytest.raises(DataError):
        blocks.check_charges(swapped, 2.4012e-12, 1.2006e-12, 1.0)


# =============================================================================
# LIN decision
# =============================================================================

CALPHA = 1.0704e-12
Q_A1 = [blocks.sensor(x) * 0.9996 for x in blocks.POSITIONS]


def lin_steps(a_ch, q_d, first=(0.0198, 0.2259)):
    """Held steps of the x = 0.2 and x = 0.75 groups, the LIN decision last in each."""
    added = [-(1 - a_ch) * Q_A1[blocks.POSITIONS.index(x)] + CALPHA + q_d for x in blocks.LIN_POSITIONS]
    return {"x0.2": [first[0], first[0] + added[0] / CI],
            "x0.75": [first[1], first[1] - 0.25, first[1] + added[1] / CI]}


def test_lin_charges_known_answer():
    found = blocks.lin_charges(lin_steps(1 / 6, 4e-15), Q_A1, CI, CALPHA, 1.0)
    assert found["a_ch"] == pytest.approx(1 / 6, abs=1e-9)
    assert found["q_d"] == pytest.approx(4e-15, abs=1e-19)
    assert found["q_lin"][0] == pytest.approx(-5 / 6 * Q_A1[1] + CALPHA + 4e-15)
    blocks.check_lin(found, 0.8004e-12, 1.0)

    # CHa of 3 units and a reference 20 fC short pass, to reach the model
    found = blocks.lin_charges(lin_steps(0.25, -20e-15), Q_A1, CI, CALPHA, 1.0)
    assert found["a_ch"] == pytest.approx(0.25, abs=1e-9)
    assert found["q_d"] == pytest.approx(-20e-15, abs=1e-19)
    blocks.check_lin(found, 0.8004e-12, 1.0)

    # the shares swapped
    with pytest.raises(DataError):
        blocks.check_lin(blocks.lin_charges(lin_steps(5 / 6, 0.0), Q_A1, CI, CALPHA, 1.0), 0.8004e-12, 1.0)


def test_check_lin_catches_a_decision_of_0():
    steps = lin_steps(1 / 6, 0.0)
    steps["x0.75"][-1] = steps["x0.75"][0]
    with pytest.raises(DataError):
        blocks.check_lin(blocks.lin_charges(steps, Q_A1, CI, CALPHA, 1.0), 0.8004e-12, 1.0)
    with pytest.raises(DataError):
        blocks.check_lin(blocks.lin_charges(lin_steps(1 / 6, 0.1e-12), Q_A1, CI, CALPHA, 1.0), 0.8004e-12, 1.0)


def test_lin_charges_missing_group():
    steps = lin_steps(1 / 6, 0.0)
    del steps["x0.2"]
    with pytest.raises(DataError):
        blocks.lin_charges(steps, Q_A1, CI, CALPHA, 1.0)


def test_lin_enable_in_the_deck():
    deck, _ = blocks.signal_path_deck("path1", "header", "netlist", blocks.nominal_groups()[0])
    line = next(line for line in deck.splitlines() if line.startswith("VLIN"))
    # x = 0.2 starts at cycle 6, so its second integration is the phi1 of cycle 7
    assert line.endswith("PWL(0 0 7.25e-06 0 7.252e-06 {vdd} 8.25e-06 {vdd} 8.252e-06 0)")
    deck, _ = blocks.signal_path_deck("zero", "header", "netlist", [blocks.Group("none", None)])
    assert "VLIN    lin_s   0  PWL(0 0)" in deck


def test_charges_missing_point():
    with pytest.raises(DataError):
        blocks.charges({"none": [0.0], "x0": [0.001]}, CI, 2e-12, 1.0)


def test_leak():
    assert blocks.leak(1e4, 10.6e-12, CI) == pytest.approx(10.6 / 9.6e4)
    assert blocks.leak(2e4, 10.6e-12, CI) == pytest.approx(blocks.leak(1e4, 10.6e-12, CI) / 2)
    for bad in (0.5, float("nan")):
        with pytest.raises(DataError):
            blocks.leak(bad, 10.6e-12, CI)


def comparator_record(threshold, hysteresis=0.0, steps_each_way=12, down_first=False):
    """4 MHz strobe and a ramp of 3 mV each way; D follows the input at each strobe rise, with memory."""
    strobe_period = 250e-9
    count = 2 * steps_each_way + 4
    time = np.arange(0, count * strobe_period, 1e-9)
    phase = (time % strobe_period) / strobe_period
    strobe = np.where((phase >= 0.5), ANALOG, 0.0)
    ramp = np.concatenate([np.linspace(-3e-3, 3e-3, steps_each_way + 1), np.linspace(3e-3, -3e-3, steps_each_way + 1)[1:]])
    if down_first:
        ramp = -ramp
    levels = np.concatenate([np.full(2, ramp[0]), ramp, np.full(count, ramp[-1])])[:count]
    difference = levels[np.minimum((time // strobe_period).astype(int), count - 1)]
    decision = np.zeros_like(time)
    state = difference[0] > threshold
    for index in range(count):
        rise = (index + 0.5) * strobe_period
        value = levels[index]
        state = value > threshold + (-hysteresis / 2 if state else hysteresis / 2)
        decision[time >= rise + 20e-9] = ANALOG * state
    return time, strobe, difference, decision


def test_comparator_offset_known_answer():
    # inputs are whole multiples of 0.5 mV, so a threshold of 1.2 mV is read as 1.25 mV
    found = blocks.comparator_offset(*comparator_record(1.2e-3))
    assert found == pytest.approx(1.25e-3, abs=1e-6)
    found = blocks.comparator_offset(*comparator_record(-0.8e-3))
    assert found == pytest.approx(-0.75e-3, abs=1e-6)


def test_comparator_offset_hysteresis_cancels():
    found = blocks.comparator_offset(*comparator_record(0.3e-3, hysteresis=1.0e-3))
    assert found == pytest.approx(0.25e-3, abs=1e-6)


def test_comparator_offset_out_of_range():
    with pytest.raises(DataError):
        blocks.comparator_offset(*comparator_record(4e-3))
    with pytest.raises(DataError):
        blocks.comparator_offset(*comparator_record(0.0, down_first=True))


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-3
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def test_corner_header_point_and_seed():
    moved = blocks.corner_header(HEADER, vdd=2.7, temp=-40)
    assert ".param vdd=2.7" in moved and ".temp -40" in moved and ".param vdd=3.3" not in moved
    assert "mos_tt_mismatch" not in moved
    drawn = blocks.corner_header(HEADER, seed=4)
    assert drawn.count("mos_tt_mismatch") == 2 and "cap_typ_mismatch" not in drawn
    assert ".option seed=4 method=gear" in drawn
    assert blocks.corner_header(HEADER) == HEADER


def test_corner_header_missing_line():
    with pytest.raises(DataError):
        blocks.corner_header(HEADER.replace(".temp 27\n", ""), temp=125)
    with pytest.raises(DataError):
        blocks.corner_header("* nokit\n.temp 27\n.param vdd=3.3\n", seed=1)


def test_pwl_levels_and_spacing():
    assert blocks.pwl(1, [(2e-6, 0), (3e-6, 0), (4e-6, 1)]) == \
        "PWL(0 {vdd} 2e-06 {vdd} 2.002e-06 0 4e-06 0 4.002e-06 {vdd})"
    with pytest.raises(ValueError):
        blocks.pwl(0, [(1e-6, 1), (1.001e-6, 0)])


def test_merged_keeps_a_set_enable():
    changes = [(3.25, True), (4.25, 0), (4.25, True), (5.25, 0)]
    assert blocks.merged(changes) == [(3.25e-6, True), (4.25e-6, True), (5.25e-6, 0)]


def test_run_decks_reports_a_stop(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 3.0e-06'\nexit 0\n")
    fake.chmod(0o755)
    environment = {"PATH": f"{tools}:/usr/bin:/bin"}
    with pytest.raises(DataError, match="too small"):
        blocks.run_decks(tmp_path / "runs", {"one": "* one\n.end\n"}, environment)


def test_read_run_must_reach_the_stop(tmp_path):
    path = write_table(tmp_path / "one.dat", {"time": np.linspace(0, 5e-6, 11), "out": np.ones(11)})
    assert len(blocks.read_run(path, 5e-6)["out"]) == 11
    with pytest.raises(DataError):
        blocks.read_run(path, 6e-6)


def test_measure_needs_the_corner(tmp_path):
    with pytest.raises(DataError):
        blocks.measure(tmp_path, {"SIGNOFF_CORNER": "tt"}, drift=False)


def test_check_charges_passes_a_gain_slip():
    # CH drawn with 11 units of 12 scales every point by 11/12
    slipped = {"q_cr": 2.4031e-12, "q_ch": 1.1984e-12,
               "q_a1": [blocks.sensor(x) * 11 / 12 for x in blocks.POSITIONS]}
    blocks.check_charges(slipped, 2.4012e-12, 1.2006e-12, 1.0)


def test_check_charges_catches_a_point_at_the_wrong_sensor_setting():
    charges = [blocks.sensor(x) * 0.9996 for x in blocks.POSITIONS]
    for index in range(1, len(charges)):
        moved = list(charges)
        moved[index] = charges[index - 1]
        with pytest.raises(DataError):
            blocks.check_charges({"q_cr": 2.4031e-12, "q_ch": 1.1984e-12, "q_a1": moved}, 2.4012e-12, 1.2006e-12, 1.0)
