# =============================================================================
# test_budget_phi1.py    phi1 settling model of the error budget
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import budget  # noqa: E402

TT = {"gm2": 570e-6, "cin2": 0.74e-12, "isink2": 55e-6, "gm1": 657e-6, "isink1": 67.6e-6, "ron": 1465.0}
FAST = {"gm2": 10e-3, "cin2": 0.74e-12, "isink2": 1e-3, "gm1": 10e-3, "isink1": 1e-3, "ron": 100.0}


def residue(params, x=0.75, decision=0):
    held, settled, ci = budget.phi1_transient(params, "tt", x, decision, step=0.1e-9)
    return ci * (settled - held)


def test_fast_loop_settles_to_the_charge_balance():
    held, settled, ci = budget.phi1_transient(FAST, "tt", 0.75, 0, step=0.01e-9)
    charge = budget.sensor(0.75) - (budget.C0 - budget.ZERO_RESIDUE)
    assert settled == pytest.approx(charge * budget.VR / budget.CI, rel=1e-9)
    assert held == pytest.approx(settled, abs=1e-6)


def test_decision_takes_one_cr_step():
    _, clear, _ = budget.phi1_transient(TT, "tt", 0.75, 0, step=0.1e-9)
    _, set_, _ = budget.phi1_transient(TT, "tt", 0.75, 1, step=0.1e-9)
    assert clear - set_ == pytest.approx(budget.CR / budget.CI * budget.VR, rel=1e-9)


def test_slower_loop_leaves_more_charge():
    slow = dict(TT, gm2=TT["gm2"] / 2)
    fast = dict(TT, gm2=TT["gm2"] * 2)
    assert residue(fast) < residue(TT) < residue(slow)
    assert residue(dict(TT, ron=TT["ron"] / 2)) < residue(dict(TT, ron=TT["ron"] * 2))
    assert residue(TT, x=0.0) < residue(TT, x=0.75)


def test_tt_residue_is_in_the_measured_range():
    # phi1_residue at tt gave 0.85 fC, the model 1.32 fC with these parameters
    assert 0.4e-15 < residue(TT) < 3e-15


def test_missing_parameter_fails():
    params = dict(TT)
    del params["ron"]
    with pytest.raises(KeyError):
        budget.phi1_transient(params, "tt", 0.75, 0)
