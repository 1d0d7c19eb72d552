# =============================================================================
# test_flow_bench.py    Flow reports, timing figures and the worst corner
# =============================================================================

import sys
from pathlib import Path

import pytest

import flow_bench
from wavedata import DataError, main_guard

CASES = Path(__file__).parent / "cases" / "flow"


# =============================================================================
# Router and DRC reports
# =============================================================================

def test_route_clean():
    assert flow_bench.route_violations(CASES / "route_clean.json") == 0


def test_route_counts_router_and_antennas():
    # 3 router violations, 1 antenna net and 2 antenna pins; iteration 0 is not counted
    assert flow_bench.route_violations(CASES / "route_dirty.json") == 6


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json", "route_absent.json"])
def test_route_bad_report_fails(name):
    with pytest.raises(DataError):
        flow_bench.route_violations(CASES / name)


def test_drc_markers_split_from_density():
    assert flow_bench.drc_violations(CASES / "drc_markers.lyrdb") == (2, 1)


def test_drc_clean():
    assert flow_bench.drc_violations(CASES / "drc_clean.lyrdb") == (0, 0)


@pytest.mark.parametrize("name", ["drc_unknown_rule.lyrdb", "drc_garbled.lyrdb", "drc_absent.lyrdb"])
def test_drc_bad_report_fails(name):
    with pytest.raises(DataError):
        flow_bench.drc_violations(CASES / name)


# =============================================================================
# Timing figures
# =============================================================================

def test_sta_figures():
    found = flow_bench.figures(CASES / "sta_slow.txt", flow_bench.STA_FIGURES)
    assert found["setup_slack_ns"] == pytest.approx(16.366)
    assert found["hold_slack_ns"] == pytest.approx(0.37457)
    assert found["unannotated_drivers"] == 0


@pytest.mark.parametrize("name", ["sta_unread_line.txt", "sta_no_hold.txt", "sta_unconstrained.txt",
                                  "sta_twice.txt", "sta_absent.txt"])
def test_sta_bad_figures_fail(name):
    with pytest.raises(DataError):
        flow_bench.figures(CASES / name, flow_bench.STA_FIGURES)


def test_make_variables():
    text = (CASES / "make_print.txt").read_text()
    found = flow_bench.make_variables(text, flow_bench.FLOW_VARIABLES)
    assert found["DESIGN_NAME"] == "cdc_ctrl"
    assert found["FAST_LIB_FILES"].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")
    assert found["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")


def test_make_variables_missing_fail():
    text = (CASES / "make_print_short.txt").read_text()
    with pytest.raises(DataError, match="REPORTS_DIR, FAST_LIB_FILES"):
        flow_bench.make_variables(text, flow_bench.FLOW_VARIABLES)


# =============================================================================
# Worst corner
# =============================================================================

def corners(slow, fast):
    return {"slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
            "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]}}


def test_worst_slow_setup_fast_hold():
    setup, hold = flow_bench.worst(corners((12.5, 0.40), (17.0, 0.15)))
    assert setup == (12.5, "slow")
    assert hold == (0.15, "fast")


def test_worst_fast_setup_slow_hold():
    setup, hold = flow_bench.worst(corners((17.0, 0.15), (12.5, 0.40)))
    assert setup == (12.5, "fast")
    assert hold == (0.15, "slow")


def test_worst_keeps_negative_sign():
    setup, hold = flow_bench.worst(corners((3.0, -0.2), (-1.5, 0.1)))
    assert setup == (-1.5, "fast")
    assert hold == (-0.2, "slow")


def test_worst_without_corners_fails():
    with pytest.raises(DataError):
        flow_bench.worst({})


# =============================================================================
# Whole bench
# =============================================================================

def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo synthesis failed\nexit 2\n")
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main_guard(flow_bench.main)
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out
    assert "synthesis failed" in (tmp_path / "flow.log").read_text()


def test_unannotated_corner_fails(tmp_path, monkeypatch):
    # A stand-in for sta that writes good slack but reports 3 nets without parasitics
    tool = tmp_path / "bin"
    tool.mkdir()
    fake = tool / "sta"
    fake.write_text("#!/bin/sh\n"
                    "sed 's/unannotated_drivers = 0/unannotated_drivers = 3/' "
                    f"{CASES / 'sta_slow.txt'} > \"$FLOW_FIGURES\"\n")
    fake.chmod(0o755)
    for name in ("6_final.v", "6_final.spef", "cdc_ctrl.sdc", "slow.lib"):
        (tmp_path / name).write_text("\n")
    monkeypatch.setenv("PATH", f"{tool}:{flow_bench.os.environ['PATH']}")
    variables = {"RESULTS_DIR": str(tmp_path), "SLOW_LIB_FILES": str(tmp_path / "slow.lib"),
                 "DESIGN_NAME": "cdc_ctrl", "SDC_FILE": str(tmp_path / "cdc_ctrl.sdc")}
    with pytest.raises(DataError, match="no parasitics"):
        flow_bench.time_corner(tmp_path, "slow", variables)
