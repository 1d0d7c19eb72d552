# =============================================================================
# logic_bench.py    Control-logic bench in Icarus and its verdict
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

from wavedata import DataError, main_guard, run_folder, say

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "logic" / "cdc_ctrl.sv", ROOT / "model" / "cdc_model.sv", ROOT / "bench" / "logic_tb.sv"]
TOP = "logic_tb"

CHECK = re.compile(r"(PASS|FAIL) (\w+): \S.*")
SUMMARY = re.compile(r"(checks|failures|unknown_outputs) = (\d+)")
SUMMARY_KEYS = ("checks", "failures", "unknown_outputs")
RESET_TEST = "reset_outputs_known"
COMPILE_TROUBLE = re.compile(r"\berror\b|\bsorry\b", re.IGNORECASE)


# =============================================================================
# Log
# =============================================================================

def parse_log(text):
    """(failures, unknown_outputs) of a bench log that holds only checks and the summary."""
    verdicts = {}
    summary = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue

        match = CHECK.fullmatch(line)
        if match:
            verdict, name = match.groups()
            if summary:
                raise DataError(f"log line {number}: check {name} after the summary")
            if name in verdicts:
                raise DataError(f"log line {number}: check {name} appears twice")
            verdicts[name] = verdict
            continue

        match = SUMMARY.fullmatch(line)
        if match:
            key, value = match.groups()
            if key in summary:
                raise DataError(f"log line {number}: {key} appears twice")
            summary[key] = int(value)
            continue

        raise DataError(f"log line {number} is neither a check nor the summary: {line[:120]}")

    missing = [key for key in SUMMARY_KEYS if key not in summary]
    if missing:
        raise DataError(f"the log ends without {', '.join(missing)}, so the bench did not finish")
    if not verdicts:
        raise DataError("the log holds no checks")
    if RESET_TEST not in verdicts:
        raise DataError(f"the log has no {RESET_TEST} check, so the reset test did not run")

    failed = sum(verdict == "FAIL" for verdict in verdicts.values())
    if summary["checks"] != len(verdicts) or summary["failures"] != failed:
        raise DataError(f"the summary gives {summary['checks']} checks and {summary['failures']} failures, "
                        f"the log {len(verdicts)} and {failed}")
    if (summary["unknown_outputs"] > 0) != (verdicts[RESET_TEST] == "FAIL"):
        raise DataError(f"unknown_outputs = {summary['unknown_outputs']} disagrees with {RESET_TEST} "
                        f"{verdicts[RESET_TEST]}")
    return summary["failures"], summary["unknown_outputs"]


def failed_checks(text):
    return [line.rstrip() for line in text.splitlines() if line.startswith("FAIL ")]


# =============================================================================
# Icarus run
# =============================================================================

def run_tool(command, name, folder):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise DataError(f"{name} is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DataError(f"{name} ended with exit code {result.returncode}: {log.strip()[-400:]}")
    return result


def simulate(folder, sources=SOURCES, top=TOP):
    """The bench's log text, compiled and run in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in sources:
        if not Path(path).is_file():
            raise DataError(f"{path} is missing")
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)

    compiled = run_tool(["iverilog", "-g2012", "-s", top, "-o", str(program)] + [str(path) for path in sources],
                        "iverilog", folder)
    trouble = [line for line in (compiled.stdout + compiled.stderr).splitlines() if COMPILE_TROUBLE.search(line)]
    if trouble:
        raise DataError(f"iverilog: {trouble[0]}")
    if not program.is_file():
        raise DataError("iverilog wrote no program")

    # vvp writes its own errors to stderr, which the parse then refuses.
    ran = run_tool(["vvp", "-n", str(program)], "vvp", folder)
    return ran.stdout + ran.stderr


# =============================================================================
# Command line
# =============================================================================

def main():
    text = simulate(run_folder())
    failures, unknown = parse_log(text)
    for line in failed_checks(text):
        print(line, file=sys.stderr)
    say("failures", failures)
    say("unknown_outputs", unknown)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
