# =============================================================================
# datasheet_data.py    Datasheet curves from recorded sign-off runs
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "software"))
sys.path.insert(0, str(ROOT / "bench" / "scripts"))

import linearize  # noqa: E402
import model  # noqa: E402
import model_bench  # noqa: E402
from wavedata import DataError, logged_value, main_guard  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONV64_CYCLES = 64
CURVE_X = np.round(np.arange(0, 0.8 + 1e-9, 0.005), 6)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


# =============================================================================
# Measurements
# =============================================================================

def deviations(delta, counts):
    """Deviation of each count from the least-squares line of counts against delta."""
    delta, counts = np.asarray(delta, dtype=float), np.asarray(counts, dtype=float)
    if delta.ndim != 1 or delta.shape != counts.shape or len(delta) < 3:
        raise DataError("deviations need three or more codes, as many as deltas")
    if not np.all(np.isfinite(delta)) or not np.all(np.isfinite(counts)):
        raise DataError("deviations need finite deltas and counts")
    slope, offset = np.polyfit(delta, counts, 1)
    if not slope > 0:
        raise DataError("the counts do not rise with the capacitance")
    return counts - (offset + slope * delta)


def pressure_errors(x, counts, zero_count, bits=10):
    """x_est - x in percent of full scale at each point, with the stored zero count."""
    x = np.asarray(x, dtype=float)
    try:
        counts = linearize.whole(counts, "counts")
        if x.shape != counts.shape:
            raise DataError("x and counts differ in length")
        estimate = linearize.position(linearize.ratio(counts, zero_count, bits))
    except linearize.CountError as error:
        raise DataError(str(error)) from None
    return (estimate - x) / linearize.FULL_SCALE * 100


# =============================================================================
# Run folders
# =============================================================================

def figures(path):
    """Every 'name = number' line of a log, in order (a name seen twice keeps its last value)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1)] = value if math.isfinite(value) else None
    if not found:
        raise DataError(f"{path} holds no figures")
    return found


def required(found, name, run):
    """A figure that a run must have printed as a number."""
    if found.get(name) is None:
        raise DataError(f"{run} printed no number for {name}")
    return found[name]


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def folder(bench, name):
    path = Path(bench) / name
    if not path.is_dir():
        raise DataError(f"{path} is missing")
    return path


def stretch_folder(bench, corner):
    """The run folder of a bench at a corner under an 'at' clock, such as tt_fclk_2e+06."""
    found = sorted(Path(bench).glob(f"{corner}_fclk_*"))
    if len(found) != 1:
        raise DataError(f"{bench}: {len(found)} folders of {corner} at another clock, not one")
    return found[0]


def rows(path):
    """The rows of signoff's values.csv as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with path.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise DataError(f"{path} is not a table of rows")
    return table


# =============================================================================
# Curves
# =============================================================================

def conversion_record(run, blocks_folder, work):
    """Transistor and model 64-cycle counts of conv64 at one corner and clock."""
    found = figures(run / "command.log")

    # The model is run beside the transistors at 1 MHz only.
    keys = ["count", "error", "frac"] + (["model_count", "model_frac"] if blocks_folder else [])
    record = {"x": [0.0, 0.5, 0.75]}
    for key in keys:
        record[key] = [required(found, f"{key}_{index}", run) for index in (1, 2, 3)]
    record["error_counts"] = required(found, "error_counts", run)
    if blocks_folder is None:
        return record
    record["model_diff_counts"] = required(found, "model_diff_counts", run)
    record["model_residue_diff"] = required(found, "model_residue_diff", run)

    # the model's curve with the code that the conversions applied
    blocks = read_json(blocks_folder / "blocks.json")
    code = int(logged_value(run / "conversion_1" / "run.log", "trim_code"))
    charge = model.zero_charge(blocks)
    results = model.simulate(blocks, [model.Job(float(x), CONV64_CYCLES, code, *charge) for x in CURVE_X], work)
    delta = model.sensor(CURVE_X) - blocks["cc"] - code * blocks["ctrim"]
    record["code"] = code
    record["curve_x"] = CURVE_X.tolist()
    record["curve_count"] = [result.count for result in results]
    record["ideal"] = (CONV64_CYCLES * delta / blocks["cr"]).tolist()
    return record


def linearity_record(blocks, work):
    """1024-cycle model counts over x, their deviation from the best line, and the pressure error."""
    code, _ = model_bench.trim_code(blocks)
    sweep = np.unique(np.concatenate([model_bench.LINE, model_bench.BEND, model_bench.BEYOND]).round(6))
    own = model.zero_charge(blocks)
    jobs = [model.Job(float(x), model_bench.CYCLES, code, *own) for x in sweep]
    jobs.append(model.Job(0.0, model_bench.CYCLES, code, *model.zero_charge(blocks, *model_bench.REFERENCE)))
    results = model.simulate(blocks, jobs, work)
    swept, zero = results[:-1], results[-1]

    clear = np.array([x <= model_bench.TOP and not result.ovr for x, result in zip(sweep, swept)])
    counts = np.array([result.count for result in swept])
    delta = model.sensor(sweep) - blocks["cc"] - code * blocks["ctrim"]
    span = sweep <= model_bench.TOP
    return {
        "code": code,
        "zero_count": zero.count,
        "x": sweep.tolist(),
        "count": counts.tolist(),
        "ovr": [result.ovr for result in swept],
        "clear": clear.tolist(),
        "deviation": deviations(delta[clear], counts[clear]).tolist(),
        "pressure_x": sweep[span].tolist(),
        "pressure_error_pct": pressure_errors(sweep[span], counts[span], zero.count).tolist(),
    }


def zero_grid_record(run):
    found = figures(run / "command.log")
    points = []
    for name, value in found.items():
        match = re.fullmatch(r"zero_count_(\d)v(\d)?v?_(m?\d+)", name)
        if not match:
            continue
        vdd = float(f"{match.group(1)}.{match.group(2) or 0}")
        temp = float(match.group(3).replace("m", "-"))
        fraction = required(found, name.replace("count", "frac"), run)
        points.append({"vdd": vdd, "temp": temp, "count": value, "fraction": fraction})
    if len(points) < 9:
        raise DataError(f"{run}: {len(points)} zero counts, not a grid")
    return {"trim_code": found.get("trim_code"), "points": points}


def supply_record(bench):
    points = []
    for run in sorted(Path(bench).glob("tt_vdd_*")):
        points.append({"vdd": float(run.name.split("_")[-1]), "idd_ua": logged_value(run / "run.log", "idd_ua")})
    if len(points) < 2:
        raise DataError(f"{bench}: {len(points)} supply points, not a sweep")
    return points


# =============================================================================
# Command line
# =============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Collect the datasheet's curves from recorded runs.")
    parser.add_argument("ci", help="signoff's folder of the converter run (build/signoff/cdc)")
    parser.add_argument("--ci-label", required=True, help="name of that run")
    parser.add_argument("--zero-grid", required=True, help="signoff sim folder of zero_grid at tt")
    parser.add_argument("--supply", required=True, help="signoff sim folder of supply over VDDA at tt")
    parser.add_argument("--label", required=True, help="name of the hand runs")
    parser.add_argument("--out", default="doc/data/datasheet.json")
    parser.add_argument("--work", default="build/datasheet")
    options = parser.parse_args(arguments)

    spec = Path(options.ci) / "spec"
    work = Path(options.work)
    data = {
        "generated_by": "doc/tools/datasheet_data.py",
        "ci_run": options.ci_label,
        "hand_runs": options.label,
        "rows": rows(spec / "values.csv"),
        "corners": {},
    }
    for corner in CORNERS:
        model_run = folder(spec / "model", corner)
        blocks = read_json(model_run / "blocks.json")
        conv_run = folder(spec / "conv64", corner)
        data["corners"][corner] = {
            "model": figures(model_run / "command.log"),
            "conv64": conversion_record(conv_run, conv_run, work / corner / "conv64"),
            "conv64_2mhz": conversion_record(stretch_folder(spec / "conv64", corner), None, None),
            "linearity": linearity_record(blocks, work / corner / "linearity"),
        }
    data["zero_grid"] = zero_grid_record(folder(Path(options.zero_grid) / "spec", "zero_grid") / "tt")
    data["supply"] = supply_record(folder(Path(options.supply) / "spec", "supply"))

    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
