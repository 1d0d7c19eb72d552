# =============================================================================
# test_model.py    Real-number model and its Icarus runs
# =============================================================================

import json
from pathlib import Path

import pytest

import model
from wavedata import DataError

CASES = Path(__file__).parent / "cases"
CR = 2.4e-12
CI = 9.6e-12
STEP = CR / CI
GAIN = 1.2
DESIGN_CODE = 27


def ideal(cc=2e-12):
    """Block figures with no error: exact transfer, no leak, no offsets, no injection."""
    x = [0, 0.2, 0.4, 0.6, 0.65, 0.7, 0.75]
    return {
        "corner": "tt", "vdd": 3.3, "temp": 27, "vref": 1.0,
        "ci": CI, "cr": CR, "cc": cc, "ctrim": 10e-15, "ch": CR / 2, "ct": 10.6e-12, "code": 0,
        "x": x, "q_a1": [float(model.sensor(value)) for value in x],
        "q_cr": CR, "q_ch": CR / 2, "q_zero": 0.0, "leak": 0.0, "vos_cmp": 0.0,
        # g Calpha = alpha C0 at the design code
        "a_ch": 1 / 6, "calpha": 0.64 * 2e-12 / GAIN - DESIGN_CODE * 10e-15, "ctrima": 10e-15, "codea": DESIGN_CODE,
        "q_d": 0.0,
    }


def at_ratio(blocks, ratios, cycles, folder, sources=model.SOURCES):
    """Conversions at dC/Cr = ratios through x, code 0."""
    jobs = [model.Job(float(model.x_for_delta(ratio * CR, blocks, 0)), cycles, 0, 0.0, 0.0) for ratio in ratios]
    return model.simulate(blocks, jobs, folder, sources)


# =============================================================================
# Known answers of the loop
# =============================================================================

def test_known_counts_of_64(tmp_path):
    results = at_ratio(ideal(), [0.8216, 0.899], 64, tmp_path)
    assert [result.count for result in results] == [53, 58]
    assert [result.ovr for result in results] == [0, 0]


def test_fraction_is_the_charge_balance(tmp_path):
    results = at_ratio(ideal(), [0.8216, 0.899, 0.8216], 64, tmp_path)
    assert results[0].fraction == pytest.approx(52.5824, abs=1e-6)
    assert results[1].fraction == pytest.approx(57.536, abs=1e-6)
    long = at_ratio(ideal(), [0.8216], 1024, tmp_path)[0]
    assert (long.count, long.fraction) == (841, pytest.approx(841.3184, abs=1e-6))


def mutated(tmp_path, old, new):
    text = model.SOURCES[1].read_text()
    assert old in text
    path = tmp_path / "cdc_model.sv"
    path.write_text(text.replace(old, new))
    return [model.SOURCES[0], path, model.SOURCES[2]]


@pytest.mark.parametrize("old, new", [
    ("- (cr_en && dec ? cr : 0.0) * vref", "+ (cr_en && dec ? cr : 0.0) * vref"),
    ("q_net / ci", "q_net / (2.0 * ci)"),
])
def test_known_answers_catch_a_slip(tmp_path, old, new):
    results = at_ratio(ideal(), [0.8216, 0.899], 64, tmp_path, mutated(tmp_path, old, new))
    counts = [result.count for result in results]
    fractions = [result.fraction for result in results]
    assert counts != [53, 58] or fractions != pytest.approx([52.5824, 57.536], abs=1e-3)


def test_sensor_trim_and_zero_charge(tmp_path):
    blocks = ideal()
    jobs = [model.Job(0.5, 1024, 0, 0.0, 0.0), model.Job(0.5, 1024, 5, 0.0, 0.0),
            model.Job(0.5, 1024, 0, 6e-15, 0.0), model.Job(0.5, 1024, 0, 0.0, 1e-3)]
    base, trimmed, injected, offset = model.simulate(blocks, jobs, tmp_path)
    # C(0.5) = 2.72 pF, so dC = 0.72 pF against Cc = 2 pF
    assert base.fraction == pytest.approx(307.2, abs=1e-6)
    assert base.fraction - trimmed.fraction == pytest.approx(5 * 1024 * 10e-15 / CR, abs=1e-6)
    assert injected.fraction - base.fraction == pytest.approx(2.56, abs=1e-6)
    assert offset.fraction - base.fraction == pytest.approx(1024 * 10.6e-15 / CR, abs=1e-6)


def test_comparator_offset_leaves_the_fraction(tmp_path):
    blocks = ideal()
    blocks["vos_cmp"] = 0.3 * STEP
    result = at_ratio(blocks, [0.8216], 64, tmp_path)[0]
    assert result.fraction == pytest.approx(52.5824, abs=1e-6)
    assert abs(result.count - 53) <= 1


def test_leak_pulls_the_state_to_zero(tmp_path):
    # Below the first decision the state follows v[k] = v[k-1] (1 - l) + r, in Cr steps.
    blocks = ideal()
    blocks["leak"] = 0.01
    result = at_ratio(blocks, [0.005], 64, tmp_path)[0]
    held = 0.99 ** 63
    state = held * (0.005 - 0.5) + 0.005 * (1 - held) / 0.01
    assert state < 0
    assert result.count == 0
    assert result.fraction == pytest.approx(0.5 + state, abs=1e-6)
    assert result.fraction != pytest.approx(0.32, abs=0.05)


def test_residue_is_interpolated_in_x(tmp_path):
    blocks = ideal()
    plain = model.simulate(blocks, [model.Job(0.725, 1024, 0, 0.0, 0.0)], tmp_path)[0]
    blocks["q_a1"][-1] += 24e-15
    bent = model.simulate(blocks, [model.Job(0.725, 1024, 0, 0.0, 0.0)], tmp_path)[0]
    assert bent.fraction - plain.fraction == pytest.approx(1024 * 12e-15 / CR, abs=1e-6)


def test_gain_error_scales_the_charge(tmp_path):
    blocks = ideal(cc=1.6e-12)
    blocks["q_a1"] = [charge * (1 - 1e-3) for charge in blocks["q_a1"]]
    result = model.simulate(blocks, [model.Job(0.5, 1024, 0, 0.0, 0.0)], tmp_path)[0]
    assert result.fraction == pytest.approx(1024 * (2.72e-12 * (1 - 1e-3) - 1.6e-12) / CR, abs=1e-6)


# =============================================================================
# LIN
# =============================================================================

def lin_jobs(x, cycles=1024, code=0, trima=DESIGN_CODE):
    return [model.Job(float(value), cycles, code, 0.0, 0.0, 1, trima) for value in x]


def test_lin_count_is_proportional_to_x(tmp_path):
    x = [0.0, 0.1, 0.3, 0.5, 0.6, 0.75]
    results = model.simulate(ideal(), lin_jobs(x), tmp_path)
    for value, result in zip(x, results):
        # Ch's step of 1.2 pC is g Ch / (C - g Calpha) = 2 (1 - x) LIN counts
        shift = GAIN * 1.2e-12 / (model.sensor(value) - 0.64 * 2e-12)
        assert result.fraction == pytest.approx(GAIN * 1024 * value, abs=1e-6)
        assert abs(result.count - max(0, GAIN * 1024 * value - shift + 0.5)) < 1
        assert result.ovr == 0
    assert results[-1].count == 922


def test_lin_leaves_cr_idle(tmp_path):
    blocks = ideal()
    plain = model.simulate(blocks, lin_jobs([0.5]), tmp_path)[0]
    assert plain.count == 614
    blocks["cr"], blocks["q_cr"] = 1.08 * CR, 1.08 * CR
    doubled = model.simulate(blocks, lin_jobs([0.5]), tmp_path)[0]
    assert doubled == plain


def test_lin_first_cycle_of_64(tmp_path):
    # dC of 11.7 fF is a zero count of 5 of 1024, and Ch's 1.2 pC needs over 100 cycles to climb back
    blocks = ideal(cc=2e-12 - 11.7e-15)
    linear, short, long = model.simulate(blocks, [model.Job(0.0, 1024, 0, 0.0, 0.0)] + lin_jobs([0.0], 64)
                                         + lin_jobs([0.0]), tmp_path)
    assert linear.count == 5
    assert short.count == 0
    assert long.count == 18


def test_lin_trim_and_q_d(tmp_path):
    # a code of Calpha and q_d of 10 fC each move the reference by the same charge
    blocks = ideal()
    base, trimmed = model.simulate(blocks, lin_jobs([0.75]) + lin_jobs([0.75], trima=DESIGN_CODE + 1), tmp_path)
    blocks["q_d"] = 10e-15
    moved = model.simulate(blocks, lin_jobs([0.75]), tmp_path)[0]
    # m = g N (C - Cc) / (C - g Calpha) with 12 fF more of g Calpha
    wanted = GAIN * 1024 * 2.16e-12 / (4.16e-12 - 0.64 * 2e-12 - GAIN * 10e-15)
    assert trimmed.fraction == pytest.approx(wanted, abs=1e-6)
    assert moved.fraction == pytest.approx(wanted, abs=1e-6)
    assert moved.count == trimmed.count > base.count


@pytest.mark.parametrize("old, new", [
    ("-(1.0 - a_ch) * q_in", "+(1.0 - a_ch) * q_in"),
    ("-(1.0 - a_ch) * q_in", "-(1.0 - 2.0 * a_ch) * q_in"),
    ("(calpha + trima * ctrima) * vref", "2.0 * (calpha + trima * ctrima) * vref"),
    ("(lin_en && dec)", "(lin_en && !dec)"),
])
def test_lin_known_answers_catch_a_slip(tmp_path, old, new):
    results = model.simulate(ideal(), lin_jobs([0.3, 0.75]), tmp_path, mutated(tmp_path, old, new))
    assert [result.count for result in results] != [368, 922]


def test_over_range(tmp_path):
    results = at_ratio(ideal(), [1.01, 1.01, 0.99], 1024, tmp_path)
    assert (results[0].count, results[0].ovr) == (1023, 1)
    assert results[0].fraction == pytest.approx(1034.24, abs=1e-6)
    assert (results[2].count, results[2].ovr) == (1014, 0)
    short = at_ratio(ideal(), [1.01], 64, tmp_path)[0]
    assert (short.count, short.ovr) == (64, 1)


# =============================================================================
# Inputs
# =============================================================================

def test_old_block_figures_without_lin_fail():
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    with pytest.raises(DataError):
        model.check_blocks(blocks)
    model.check_blocks(json.loads((CASES / "blocks_lin_tt.json").read_text()))


def test_a1_charge_as_the_model_interpolates():
    blocks = json.loads((CASES / "blocks_lin_tt.json").read_text())
    gain = 1.999594 / 2
    residue = [charge - float(model.sensor(x)) * gain for x, charge in zip(blocks["x"], blocks["q_a1"])]
    assert model.a1_charge(blocks, 0.6) == pytest.approx(blocks["q_a1"][3], rel=1e-12)
    assert model.a1_charge(blocks, 0.625) == pytest.approx(float(model.sensor(0.625)) * gain
                                                           + (residue[3] + residue[4]) / 2, rel=1e-12)
    # past 0.75 the last segment is extended
    assert model.a1_charge(blocks, 0.8) == pytest.approx(float(model.sensor(0.8)) * gain + 2 * residue[6]
                                                         - residue[5], rel=1e-12)


def test_a1_split_keeps_the_measured_charge():
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    x, gain_error, residue = model.a1_tables(blocks)
    rebuilt = model.sensor(x) * (1 - gain_error) + residue
    assert rebuilt == pytest.approx(blocks["q_a1"], rel=1e-12)
    assert residue[0] == 0
    assert gain_error[0] == pytest.approx(1 - 1.999594 / 2, rel=1e-9)


def test_zero_charge_of_a_seed():
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    assert model.zero_charge(blocks) == (-2.1e-15, 0.0)
    charge, offset = model.zero_charge(blocks, 2.7, -40, seed=2)
    assert charge == -2.6e-15
    assert offset == pytest.approx(-0.0004059 - 0.00011065, rel=1e-9)
    with pytest.raises(DataError):
        model.zero_charge(blocks, 3.0, 27, seed=1)
    with pytest.raises(DataError):
        model.zero_charge(blocks, 2.7, -40, seed=9)


@pytest.mark.parametrize("change", [
    lambda blocks: blocks.pop("ci"),
    lambda blocks: blocks.update(leak="0.0002"),
    lambda blocks: blocks.update(q_cr=2.4e-3),
    lambda blocks: blocks.update(ch=float("nan")),
    lambda blocks: blocks.update(code=64),
    lambda blocks: blocks.update(x=[0, 0.2, 0.4, 0.6]),
    lambda blocks: blocks.update(x=[0, 0.4, 0.2, 0.6, 0.65, 0.7, 0.75]),
    lambda blocks: blocks["q_a1"].pop(),
    lambda blocks: blocks["q_a1"].__setitem__(3, 3.08e-15),
    lambda blocks: blocks.pop("a_ch"),
    lambda blocks: blocks.update(a_ch=5 / 6),
    lambda blocks: blocks.update(calpha=blocks["calpha"] * 1e15),
    lambda blocks: blocks.update(calpha=-blocks["calpha"]),
    lambda blocks: blocks.update(ctrima=None),
    lambda blocks: blocks.update(ctrima=20e-15),
    lambda blocks: blocks.update(q_d=6.0),
    lambda blocks: blocks.update(q_d="6e-15"),
    lambda blocks: blocks.update(codea=64),
    lambda blocks: blocks.pop("codea"),
])
def test_garbled_block_figures_fail(tmp_path, change):
    blocks = ideal()
    change(blocks)
    with pytest.raises(DataError):
        model.simulate(blocks, [model.Job(0.5, 64, 0, 0.0, 0.0)], tmp_path)


@pytest.mark.parametrize("job", [
    model.Job(0.5, 100, 0, 0.0, 0.0),
    model.Job(0.5, 64, 64, 0.0, 0.0),
    model.Job(1.0, 64, 0, 0.0, 0.0),
    model.Job(0.5, 64, 0, float("nan"), 0.0),
    model.Job(0.5, 64, 0, 0.0, 0.0, 2, 27),
    model.Job(0.5, 64, 0, 0.0, 0.0, 1, 64),
    model.Job(0.5, 64, 0, 0.0, 0.0, 1, 2.5),
])
def test_bad_jobs_fail(tmp_path, job):
    with pytest.raises(DataError):
        model.simulate(ideal(), [job], tmp_path)


@pytest.mark.parametrize("text", ["53 0 1\n58 0 1 0.0\n", "53 0 1 0.0\n", "53 0 1 0.0\nfifty 0 1 0.0\n", "53 0 1 0.0\n58 2 1 0.0\n"])
def test_garbled_results_fail(text):
    values = model.check_blocks(ideal())
    jobs = [model.Job(0.5, 64, 0, 0.0, 0.0)] * 2
    with pytest.raises(DataError):
        model.parse_results(text, jobs, values)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DataError):
        model.simulate(ideal(), [model.Job(0.5, 64, 0, 0.0, 0.0)], tmp_path)


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "cdc_model.sv"
    broken.write_text("module cdc_model(; endmodule\n")
    with pytest.raises(DataError):
        model.simulate(ideal(), [model.Job(0.5, 64, 0, 0.0, 0.0)], tmp_path,
                       [model.SOURCES[0], broken, model.SOURCES[2]])


def test_command_line(tmp_path, capsys):
    model.main([str(CASES / "blocks_lin_tt.json"), "--x", "0", "0.5", "--cycles", "64", "--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "x count ovr fraction"
    assert len(lines) == 3
    model.main([str(CASES / "blocks_lin_tt.json"), "--x", "0.75", "--lin", "--folder", str(tmp_path)])
    count = int(capsys.readouterr().out.splitlines()[1].split()[1])
    assert 895 < count < 950
    with pytest.raises(DataError):
        model.main([str(tmp_path / "none.json"), "--x", "0", "--folder", str(tmp_path)])

