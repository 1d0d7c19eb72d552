# =============================================================================
# test_phase_ends.py    Phase-end levels and cycle charge, synthetic record
# =============================================================================

import numpy as np
import pytest

import phase_ends
from helpers import write_table
from phase_ends import Capacitors
from wavedata import DataError

PERIOD = 1e-6
STEP = 1e-9
LOGIC, ANALOG = 1.2, 3.3
CAPS = Capacitors(sensor=4e-12, hold=5e-12, offset=2e-12, reference=2.5e-12, half=1.25e-12, integrator=10e-12)
START = 2 * PERIOD

# Each cycle: A1's shortfall at the end of phi2 and of phi1, the decision and
# the Ch enable in its phi1, and A2's output step.
CYCLES = [
    (10e-15, 4e-15, False, True, 0.08),
    (30e-15, 6e-15, True, False, -0.05),
    (-20e-15, 2e-15, False, False, 0.21),
]


def record(cycles=CYCLES, reference=1.0):
    """Two idle cycles, then the given ones. Every cycle starts with phi2 (CLK low)."""
    count = 2 + len(cycles)
    time = np.arange(0, count * PERIOD + 20e-9, STEP)
    phase = np.mod(time, PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 0.0, LOGIC)
    out1, top, aout, sns = (np.zeros_like(time) for _ in range(4))
    d, crr, chr = (np.zeros_like(time) for _ in range(3))
    level = 0.0
    for index, (short2, short1, decision, half, step) in enumerate(cycles):
        begin = START + index * PERIOD
        phi2 = (time >= begin) & (time < begin + PERIOD / 2)
        phi1 = (time >= begin + PERIOD / 2) & (time < begin + PERIOD)
        out1[phi2] = 0.002 + (CAPS.sensor - short2) / CAPS.hold
        top[phi2] = 0.002
        sns[phi2] = -0.003
        out1[phi1] = -0.004 + short1 / CAPS.hold
        top[phi1] = -0.004
        sns[phi1] = 0.001
        aout[phi2] = level
        level += step
        aout[phi1] = level
        d[phi1] = ANALOG * decision
        crr[phi1] = ANALOG
        chr[phi1] = ANALOG * half
    aout[time >= START + len(cycles) * PERIOD] = level
    return {"time": time, "clk": clock, "ref": np.full_like(time, reference),
            "sns": sns + reference, "out1": out1 + reference, "top": top + reference, "aout": aout + reference,
            "d": d, "crr": crr, "chr": chr, "iout": np.where(clock > LOGIC / 2, -20e-6, 30e-6)}


def found(tmp_path, columns=None):
    table = phase_ends.read_table(write_table(tmp_path / "stretch.dat", columns or record()))
    return table, phase_ends.cycles(table, CAPS, START, ANALOG)


def test_known_levels_and_charges(tmp_path):
    _, cycles = found(tmp_path)
    assert len(cycles) == len(CYCLES)
    for one, (short2, short1, decision, half, step) in zip(cycles, CYCLES):
        assert one.phi2["out1"] == pytest.approx(0.002 + (CAPS.sensor - short2) / CAPS.hold, abs=1e-9)
        assert one.phi1["out1"] == pytest.approx(-0.004 + short1 / CAPS.hold, abs=1e-9)
        assert one.phi2["top"] == pytest.approx(0.002, abs=1e-9)
        assert one.phi2["sns"] == pytest.approx(-0.003, abs=1e-9)
        assert one.phi1["sns"] == pytest.approx(0.001, abs=1e-9)
        assert one.decision == decision and one.half == half
        assert one.net == pytest.approx(CAPS.integrator * step, rel=1e-6)
        assert one.owed == pytest.approx(CAPS.sensor - CAPS.offset - decision * CAPS.reference - half * CAPS.half)
        assert one.a1_phi1 - CAPS.sensor == pytest.approx(-short2 - short1, abs=1e-18)
    # phi2 of cycle 1 starts from the idle level, later ones from the last phi1
    assert cycles[1].a1_phi2 - CAPS.sensor == pytest.approx(-CYCLES[1][0] - CYCLES[0][1], abs=1e-18)


def test_reference_cancels(tmp_path):
    _, shifted = found(tmp_path, record(reference=1.3))
    _, plain = found(tmp_path)
    assert shifted[2].phi2["out1"] == pytest.approx(plain[2].phi2["out1"], abs=1e-9)
    assert shifted[2].net == pytest.approx(plain[2].net, rel=1e-6)


def test_worst_a1_error_in_both_orders(tmp_path):
    _, cycles = found(tmp_path)
    worst, net = phase_ends.summary(cycles, CAPS)
    assert worst == pytest.approx(-36e-15, abs=1e-18)
    reordered = [cycles[0], cycles[2], cycles[1]]
    assert phase_ends.summary(reordered, CAPS)[0] == pytest.approx(-36e-15, abs=1e-18)
    expected = np.mean([one.net - one.owed for one in cycles[1:]])
    assert net == pytest.approx(expected, rel=1e-9)


def test_worst_positive_a1_error_in_both_orders():
    def cycle(error2, error1):
        return phase_ends.Cycle(phi2={}, phi1={}, decision=False, half=False, a1_phi2=CAPS.sensor + error2,
                                a1_phi1=CAPS.sensor + error1, net=0.0, owed=0.0)

    first, larger, smaller = cycle(-90e-15, -90e-15), cycle(-10e-15, 40e-15), cycle(-25e-15, 5e-15)
    assert phase_ends.summary([first, larger, smaller], CAPS)[0] == pytest.approx(40e-15, abs=1e-18)
    assert phase_ends.summary([first, smaller, larger], CAPS)[0] == pytest.approx(40e-15, abs=1e-18)


def slewing(columns):
    """SNS 0.2 V below VREF for the first 100 ns of every phi2 and above it in every phi1, current only then."""
    time, reference = columns["time"], columns["ref"]
    phase = np.mod(time, PERIOD)
    early2 = phase < 100e-9
    early1 = (phase >= PERIOD / 2) & (phase < PERIOD / 2 + 100e-9)
    columns["sns"] = reference + np.where(early2, -0.2, np.where(early1, 0.2, 0.0))
    columns["iout"] = np.where(early2, 30e-6, np.where(early1, -20e-6, np.where(phase < PERIOD / 2, 1e-6, -1e-6)))
    return columns


def test_slew_currents(tmp_path):
    table, _ = found(tmp_path, slewing(record()))
    source, sink = phase_ends.slew_currents(table, START)
    assert source == pytest.approx(30e-6, rel=1e-2)
    assert sink == pytest.approx(20e-6, rel=1e-2)


def test_slew_times(tmp_path):
    table, _ = found(tmp_path, slewing(record()))
    slew2, slew1 = phase_ends.slew_times(table, START)
    assert slew2 == pytest.approx(100e-9, abs=2e-9)
    assert slew1 == pytest.approx(100e-9, abs=2e-9)


def test_slew_times_apart(tmp_path):
    columns = slewing(record())
    phase = np.mod(columns["time"], PERIOD)
    late1 = (phase >= PERIOD / 2 + 100e-9) & (phase < PERIOD / 2 + 300e-9)
    columns["sns"] = np.where(late1, columns["ref"] + 0.2, columns["sns"])
    table, _ = found(tmp_path, columns)
    slew2, slew1 = phase_ends.slew_times(table, START)
    assert slew2 == pytest.approx(100e-9, abs=2e-9)
    assert slew1 == pytest.approx(300e-9, abs=2e-9)


def test_no_slewing_fails(tmp_path):
    table, _ = found(tmp_path)
    with pytest.raises(DataError):
        phase_ends.slew_currents(table, START)


def test_swapped_clock_moves_the_reads(tmp_path):
    columns = record()
    columns["clk"] = LOGIC - columns["clk"]
    _, cycles = found(tmp_path, columns)
    assert cycles[0].phi2["out1"] != pytest.approx(0.002 + (CAPS.sensor - CYCLES[0][0]) / CAPS.hold, abs=1e-6)


def test_missing_column_fails(tmp_path):
    columns = record()
    del columns["top"]
    with pytest.raises(DataError):
        found(tmp_path, columns)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "stretch.dat", record())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        phase_ends.read_table(path)


def test_still_clock_fails(tmp_path):
    columns = record()
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(DataError):
        found(tmp_path, columns)


def test_start_after_the_record_fails(tmp_path):
    table = phase_ends.read_table(write_table(tmp_path / "stretch.dat", record()))
    with pytest.raises(DataError):
        phase_ends.cycles(table, CAPS, 10 * PERIOD, ANALOG)


def test_missing_capacitor_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csense_farad = 4e-12\nchold_farad = 5e-12\n")
    with pytest.raises(DataError):
        phase_ends.capacitors(log)
