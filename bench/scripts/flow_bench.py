# =============================================================================
# flow_bench.py    Routed cdc_ctrl: violations and slack at slow and fast
# =============================================================================

import json
import math
import os
import re
import resource
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from wavedata import DataError, main_guard, run_folder, say

ROOT = Path(__file__).resolve().parents[2]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = Path(__file__).resolve().with_name("flow_sta.tcl")

CORNERS = ("slow", "fast")

# Whole-chip density and coverage rules of the kit's deck. They are met by
# the fill of the finished tile, which the block cannot hold on its own.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
})

ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)

STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "unannotated_drivers",
               "setup_check_faults", "electrical_violations")

FLOW_VARIABLES = ("DESIGN_NAME", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                  "SLOW_LIB_FILES", "FAST_LIB_FILES")


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def make_variables(text, names):
    """Values of the lines 'NAME: value' that the flow's print- targets write."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z][A-Z0-9_]*): ?(.*)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise DataError(f"the flow gave no value for {', '.join(missing)}")
    return found


def figures(path, names):
    """The lines 'name = number' of a figures file, each name exactly once and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            raise DataError(f"{path}: unread line '{line.strip()}'")
        if words[0] in found:
            raise DataError(f"{path}: {words[0]} is given twice")
        try:
            value = float(words[2])
        except ValueError:
            raise DataError(f"{path}: '{line.strip()}' has no number") from None
        # OpenSTA reports an unconstrained design as a slack of 1e30.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise DataError(f"{path}: '{line.strip()}' is no finite figure")
        found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path} has no {', '.join(missing)}")
    return found


def route_violations(path):
    """Violations left by the detailed router and its antenna check, from the step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DataError(f"{path} has no count {key}")
        total += value
    return total


def drc_violations(path):
    """(markers outside the density rules, density markers) of a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DataError(f"{path}: {error}") from None
    rules = {category.findtext("name") for category in database.iter("category")}
    rules.discard(None)
    items = database.find("items")
    if not rules or items is None:
        raise DataError(f"{path} holds no rule list or no item list")
    counted, density = 0, 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise DataError(f"{path}: marker of unknown rule '{rule}'")
        if rule in DENSITY_RULES:
            density += 1
        else:
            counted += 1
    return counted, density


def worst(corners):
    """Least setup and hold slack over the corners, with the corner of each."""
    if not corners:
        raise DataError("no corner was timed")
    setup = min(corners, key=lambda corner: corners[corner]["setup_slack_ns"])
    hold = min(corners, key=lambda corner: corners[corner]["hold_slack_ns"])
    return (corners[setup]["setup_slack_ns"], setup), (corners[hold]["hold_slack_ns"], hold)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_flow(log):
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(RUN_SCRIPT)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise DataError(f"the flow stopped with exit code {result.returncode} (see {log})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return wall, usage.ru_utime + usage.ru_stime


def flow_variables():
    result = subprocess.run(["bash", str(RUN_SCRIPT)] + [f"print-{name}" for name in FLOW_VARIABLES],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise DataError(f"the flow's variables could not be read: {result.stderr.strip()}")
    return make_variables(result.stdout, FLOW_VARIABLES)


def time_corner(folder, corner, variables):
    results = Path(variables["RESULTS_DIR"])
    libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise DataError(f"the {corner} corner has {len(libraries)} Liberty files, where one was expected")
    output = folder / f"sta_{corner}.txt"
    output.unlink(missing_ok=True)
    environment = dict(os.environ,
                       FLOW_LIBERTY=libraries[0],
                       FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_DESIGN=variables["DESIGN_NAME"],
                       FLOW_SDC=variables["SDC_FILE"],
                       FLOW_REPORT=str(folder / f"paths_{corner}.rpt"),
                       FLOW_FIGURES=str(output))
    for name in ("FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC", "FLOW_LIBERTY"):
        if not Path(environment[name]).is_file():
            raise DataError(f"{environment[name]} is missing")
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as text:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                stdout=text, stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise DataError(f"timing at {corner} stopped with exit code {result.returncode} (see {log})")
    errors = [line for line in log.read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise DataError(f"timing at {corner}: {errors[0]}")
    found = figures(output, STA_FIGURES)
    if found["unannotated_drivers"] != 0:
        raise DataError(f"{corner}: {found['unannotated_drivers']:.0f} loaded nets have no parasitics")
    if found["setup_check_faults"] != 0:
        raise DataError(f"{corner}: check_setup finds unconstrained endpoints, loops or clock faults (see {log})")
    return found


def main():
    folder = run_folder()

    wall, cpu = run_flow(folder / "flow.log")
    variables = flow_variables()

    route = route_violations(Path(variables["LOG_DIR"]) / "5_2_route.json")
    drc, density = drc_violations(Path(variables["REPORTS_DIR"]) / "6_drc.lyrdb")

    corners = {corner: time_corner(folder, corner, variables) for corner in CORNERS}
    (setup, setup_corner), (hold, hold_corner) = worst(corners)

    for corner in CORNERS:
        say(f"setup_slack_{corner}_ns", corners[corner]["setup_slack_ns"])
        say(f"hold_slack_{corner}_ns", corners[corner]["hold_slack_ns"])
        say(f"electrical_{corner}", corners[corner]["electrical_violations"])
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    say("route_violations", route)
    say("drc_violations", drc)
    say("density_markers", density)
    say("flow_wall_s", wall)
    say("flow_cpu_s", cpu)
    say("violations", route + drc)
    say("setup_slack_ns", setup)
    say("hold_slack_ns", hold)


if __name__ == "__main__":
    main_guard(main)
