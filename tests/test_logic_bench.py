# =============================================================================
# test_logic_bench.py    Log parse and Icarus run of the logic bench
# =============================================================================

from pathlib import Path

import pytest

import logic_bench
from wavedata import DataError, main_guard

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


# =============================================================================
# Log parse
# =============================================================================

def test_clean_log_gives_zeros():
    assert logic_bench.parse_log(log("logic_pass.log")) == (0, 0)


def test_failures_and_unknowns_are_not_swapped():
    assert logic_bench.parse_log(log("logic_failures.log")) == (2, 3)
    assert logic_bench.parse_log(log("logic_failures_reversed.log")) == (3, 1)


def test_failed_checks_are_listed():
    lines = logic_bench.failed_checks(log("logic_failures.log"))
    assert [line.split(":")[0] for line in lines] == ["FAIL conv64_x050_count", "FAIL reset_outputs_known"]


@pytest.mark.parametrize("name, message", [
    ("logic_cut.log", "neither a check nor the summary"),
    ("logic_garbled.log", "neither a check nor the summary"),
    ("logic_miscounted.log", "the summary gives"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(DataError, match=message):
        logic_bench.parse_log(log(name))


def test_log_without_summary_fails():
    text = "\n".join(line for line in log("logic_pass.log").splitlines() if "=" not in line)
    with pytest.raises(DataError, match="ends without checks, failures, unknown_outputs"):
        logic_bench.parse_log(text)


def test_log_without_reset_test_fails():
    text = log("logic_pass.log").replace("PASS reset_outputs_known", "PASS reset_other")
    with pytest.raises(DataError, match="reset test did not run"):
        logic_bench.parse_log(text)


def test_unknowns_must_fail_the_reset_test():
    text = log("logic_pass.log").replace("unknown_outputs = 0", "unknown_outputs = 2")
    with pytest.raises(DataError, match="disagrees"):
        logic_bench.parse_log(text)


def test_empty_log_fails():
    with pytest.raises(DataError):
        logic_bench.parse_log("")


# =============================================================================
# Command line
# =============================================================================

def run_main(monkeypatch, tmp_path, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda folder: text)
    with pytest.raises(SystemExit) as stop:
        main_guard(logic_bench.main)
        raise SystemExit(0)
    return stop.value.code, capsys.readouterr().out


def test_main_prints_both_figures(monkeypatch, tmp_path, capsys):
    code, out = run_main(monkeypatch, tmp_path, capsys, log("logic_failures.log"))
    assert code == 0
    assert out.splitlines() == ["failures = 2", "unknown_outputs = 3"]


def test_main_prints_nothing_for_a_cut_log(monkeypatch, tmp_path, capsys):
    code, out = run_main(monkeypatch, tmp_path, capsys, log("logic_cut.log"))
    assert code == 1
    assert out == ""


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_DIR"):
        logic_bench.main()


# =============================================================================
# Icarus run
# =============================================================================

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DataError, match="iverilog is not installed"):
        logic_bench.simulate(tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        logic_bench.simulate(tmp_path, [tmp_path / "nothing.sv"])


def test_compile_error_fails(tmp_path):
    text = logic_bench.SOURCES[2].read_text()
    assert "int checks   = 0;" in text
    broken = tmp_path / "logic_tb.sv"
    broken.write_text(text.replace("int checks   = 0;", "int checks   = 0"))
    with pytest.raises(DataError, match="iverilog"):
        logic_bench.simulate(tmp_path / "run", logic_bench.SOURCES[:2] + [broken])


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(DataError, match="vvp ended with exit code"):
        logic_bench.simulate(tmp_path, [CASES / "logic_fatal.sv"])


# =============================================================================
# LIN cases of the bench
# =============================================================================

def test_lin_read_live_is_caught(tmp_path):
    captured = "assign cr_en   = cr_en_q   & ~mode_lin & rst_n;\n    assign lin_en  = cr_en_q   &  mode_lin & rst_n;"
    live = "assign cr_en   = cr_en_q   & ~lin & rst_n;\n    assign lin_en  = cr_en_q   &  lin & rst_n;"
    text = logic_bench.SOURCES[0].read_text()
    assert captured in text
    faulty = tmp_path / "cdc_ctrl.sv"
    faulty.write_text(text.replace(captured, live))

    log_text = logic_bench.simulate(tmp_path / "run", [faulty] + logic_bench.SOURCES[1:])
    failures, unknown = logic_bench.parse_log(log_text)
    names = {line.split(":")[0].split()[1] for line in logic_bench.failed_checks(log_text)}
    assert unknown == 0
    assert failures == len(names)
    assert {"lin_to_linear_sequence", "linear_to_lin_sequence", "reference_enables"} <= names
