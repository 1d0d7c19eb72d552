# =============================================================================
# model.py    Conversions of the real-number model in Icarus
# =============================================================================

import argparse
import json
import math
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from wavedata import DataError, main_guard

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "logic" / "cdc_ctrl.sv", ROOT / "model" / "cdc_model.sv", ROOT / "model" / "conversions.sv"]

C0 = 2e-12
ALPHA = 0.64
TRIM_CODES = 64

# A job in LIN mode gives lin = 1 and its Calpha trim code.
Job = namedtuple("Job", "x cycles code q_inj vos2 lin trima", defaults=(0, 0))
Result = namedtuple("Result", "count ovr fraction")

SCALARS = ["vdd", "temp", "vref", "ci", "cr", "cc", "ctrim", "ch", "ct", "q_cr", "q_ch", "q_zero", "leak", "vos_cmp",
           "a_ch", "calpha", "ctrima", "q_d"]
POSITIVE = ["vref", "ci", "cr", "cc", "ctrim", "ch", "ct", "q_cr", "q_ch", "calpha", "ctrima"]

# LIN parts against their design values: CHa/CH = 2/12, Calpha = 2 units
# against Cr's 6, one Calpha trim step against one Cc trim step. CHa/CH may
# be well off its value, as a drawing slip of a unit would make it, but a
# LIN decision of 0 (1) or the shares swapped (5/6) are out.
A_CH_RANGE = (0.05, 0.5)
CALPHA_RANGE = (0.30, 0.37)
CTRIMA_RANGE = (0.8, 1.25)
Q_D_LIMIT = 0.1


# =============================================================================
# Block figures
# =============================================================================

def sensor(x):
    x = np.asarray(x, dtype=float)
    return C0 * (1 - ALPHA * x) / (1 - x)


def number(blocks, key):
    if key not in blocks:
        raise DataError(f"block figures have no {key}")
    value = blocks[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"block figure {key} is not a number: {value!r}")
    return float(value)


def check_blocks(blocks):
    """Raise on a missing, non-numeric or implausible block figure."""
    if not isinstance(blocks, dict):
        raise DataError("block figures are not a table")
    values = {key: number(blocks, key) for key in SCALARS}
    for key in POSITIVE:
        if values[key] <= 0:
            raise DataError(f"block figure {key} = {values[key]} is not positive")
    if not 0 <= values["leak"] < 0.1:
        raise DataError(f"block figure leak = {values['leak']} is outside 0 to 0.1")

    # A charge against its capacitor catches a figure in the wrong unit.
    for charge, capacitor in (("q_cr", "cr"), ("q_ch", "ch")):
        ratio = values[charge] / (values[capacitor] * values["vref"])
        if not 0.9 < ratio < 1.1:
            raise DataError(f"{charge} is {ratio:.3g} times {capacitor} * vref")

    for name in ("code", "codea"):
        code = blocks.get(name)
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIM_CODES:
            raise DataError(f"block figure {name} is not a trim code: {code!r}")

    # LIN parts
    checks = (("a_ch", values["a_ch"], A_CH_RANGE),
              ("calpha / cr", values["calpha"] / values["cr"], CALPHA_RANGE),
              ("ctrima / ctrim", values["ctrima"] / values["ctrim"], CTRIMA_RANGE))
    for name, value, (low, high) in checks:
        if not low < value < high:
            raise DataError(f"block figure {name} = {value:.4g} is outside {low} to {high}")
    if not abs(values["q_d"]) < Q_D_LIMIT * values["calpha"] * values["vref"]:
        raise DataError(f"block figure q_d = {values['q_d']:.4g} C is more than {Q_D_LIMIT:g} of Calpha Vr")

    x, charge = blocks.get("x"), blocks.get("q_a1")
    if not isinstance(x, list) or not isinstance(charge, list) or len(x) != len(charge) or len(x) < 5:
        raise DataError("x and q_a1 must be lists of five or more points, equally long")
    try:
        x, charge = np.array(x, dtype=float), np.array(charge, dtype=float)
    except (TypeError, ValueError):
        raise DataError("x or q_a1 holds a value that is not a number") from None
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(charge)) or np.any(np.diff(x) <= 0):
        raise DataError("x must rise and q_a1 must be finite")
    ratio = charge / (sensor(x) * values["vref"])
    if np.any(ratio < 0.8) or np.any(ratio > 1.2):
        raise DataError("q_a1 is not near C(x) * vref at every x")
    return values


def a1_tables(blocks):
    """(x, e_A1, q_res) of A1's transfer from its delivered charge a cycle.

    The static gain error is taken at the smallest x, where the phi1 residue
    is least, and the residue holds the rest of the measured charge at each x.
    CH/Cf is then one, since the measured charge already holds the ratio.
    """
    x = np.array(blocks["x"], dtype=float)
    charge = np.array(blocks["q_a1"], dtype=float)
    ideal = sensor(x) * float(blocks["vref"])
    gain_error = 1 - charge[0] / ideal[0]
    residue = charge - ideal * (1 - gain_error)
    return x, np.full(len(x), gain_error), residue


def a1_charge(blocks, x):
    """A1's charge a cycle at x, interpolated as the model does, with the end segments extended."""
    points, gain_error, residue = a1_tables(blocks)
    ideal = sensor(x) * float(blocks["vref"]) * (1 - gain_error[0])
    segment = max([0] + [index for index in range(1, len(points) - 1) if x >= points[index]])
    share = (x - points[segment]) / (points[segment + 1] - points[segment])
    return float(ideal + residue[segment] + share * (residue[segment + 1] - residue[segment]))


def lin_reference(blocks, x, trima):
    """Charge that a LIN decision of 1 removes at x: CHb's share less Calpha Vr and q_d."""
    reference = ((1 - number(blocks, "a_ch")) * a1_charge(blocks, x)
                 - (number(blocks, "calpha") + trima * number(blocks, "ctrima")) * number(blocks, "vref")
                 - number(blocks, "q_d"))
    if not reference > 0:
        raise DataError(f"a LIN decision at x = {x:g} and Calpha code {trima} removes no charge")
    return reference


def find_point(entries, vdd, temp, what, seed=None):
    for entry in entries:
        if abs(entry.get("vdd", math.nan) - vdd) < 1e-6 and abs(entry.get("temp", math.nan) - temp) < 1e-6:
            if seed is None or entry.get("seed") == seed:
                return entry
    named = f" for seed {seed}" if seed is not None else ""
    raise DataError(f"no {what} at {vdd} V and {temp} C{named}")


def zero_charge(blocks, vdd=None, temp=None, seed=0):
    """(q_inj, vos2): the zero charge a cycle at a supply and temperature, and A2's offset of a seed.

    With no supply and temperature, the corner's own q_zero. The nominal
    device's offset is already inside q_zero, so a seed adds only its offset
    less the nominal one.
    """
    if vdd is None and temp is None and seed == 0:
        return number(blocks, "q_zero"), 0.0
    if vdd is None or temp is None:
        vdd, temp = number(blocks, "vdd"), number(blocks, "temp")
    zero = find_point(blocks.get("zero") or [], vdd, temp, "zero charge")
    charge = number(zero, "q_zero")
    if seed == 0:
        return charge, 0.0
    offsets = blocks.get("offsets") or []
    own = number(find_point(offsets, vdd, temp, "A2 offset", seed), "vos")
    nominal = number(find_point(offsets, vdd, temp, "A2 offset", 0), "vos")
    return charge, own - nominal


def x_for_delta(delta, blocks, code):
    """Sensor position x at which the nominal sensor gives C(x) - Cc - trim = delta."""
    target = np.asarray(delta, dtype=float) + number(blocks, "cc") + code * number(blocks, "ctrim")
    return (target - C0) / (target - ALPHA * C0)


# =============================================================================
# Icarus run
# =============================================================================

def job_text(blocks, jobs):
    values = check_blocks(blocks)
    x, gain_error, residue = a1_tables(blocks)
    vref = values["vref"]

    # The measured charges of one Cr decision and of the half step stand for
    # Cr Vr and Ch Vr, since they hold the switches' own share.
    head = [vref, 1.0, values["cc"], values["ctrim"], values["q_cr"] / vref, values["q_ch"] / vref,
            values["ci"], values["ct"], values["leak"], values["vos_cmp"],
            values["a_ch"], values["calpha"], values["ctrima"], values["q_d"]]
    lines = [" ".join(f"{value:.15e}" for value in head)]
    lines += [f"{a:.15e} {b:.15e} {c:.15e}" for a, b, c in zip(x, gain_error, residue)]
    lines.append(str(len(jobs)))
    for job in jobs:
        if job.cycles not in (64, 1024):
            raise DataError(f"a conversion has {job.cycles} cycles, not 64 or 1024")
        for code in (job.code, job.trima):
            if not 0 <= code < TRIM_CODES or int(code) != code:
                raise DataError(f"trim code {code} is not 0 to {TRIM_CODES - 1}")
        if job.lin not in (0, 1):
            raise DataError(f"a conversion asks for LIN = {job.lin!r}")
        if not all(math.isfinite(value) for value in (job.x, job.q_inj, job.vos2)) or not 0 <= job.x < 1:
            raise DataError(f"a conversion asks for x = {job.x}, q_inj = {job.q_inj}, vos2 = {job.vos2}")
        lines.append(f"{job.x:.15e} {job.cycles} {int(job.code)} {job.q_inj:.15e} {job.vos2:.15e}"
                     f" {int(job.lin)} {int(job.trima)}")
    return "\n".join(lines) + "\n", values, len(x)


def fraction(count, ovr, last, state, cycles, values, reference=None):
    """N dC/Cr from the residue after the last strobe: m - d[N] + 0.5 + v[N] Ci / (Cr Vr).

    In LIN the reference of a decision is given, and Ch's step counts against
    it in place of the half step.
    """
    decisions = cycles if ovr else count
    if reference is None:
        return decisions - last + 0.5 + state * values["ci"] / values["q_cr"]
    return decisions - last + (values["q_ch"] + state * values["ci"]) / reference


def parse_results(text, jobs, values, blocks=None):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(jobs):
        raise DataError(f"the model returned {len(rows)} conversions of {len(jobs)}")
    found = []
    for job, row in zip(jobs, rows):
        try:
            count, ovr, last, state = int(row[0]), int(row[1]), int(row[2]), float(row[3])
        except (IndexError, ValueError):
            raise DataError(f"unreadable model result: {' '.join(row)}") from None
        if len(row) != 4 or ovr not in (0, 1) or last not in (0, 1) or not 0 <= count < 1024 or not math.isfinite(state):
            raise DataError(f"unreadable model result: {' '.join(row)}")
        reference = lin_reference(blocks, job.x, job.trima) if job.lin else None
        found.append(Result(count, ovr, fraction(count, ovr, last, state, job.cycles, values, reference)))
    return found


def simulate(blocks, jobs, folder, sources=SOURCES):
    """Results (count, OVR, fractional count) of the jobs, in one Icarus run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = list(jobs)
    if not jobs:
        raise DataError("no conversions to run")
    text, values, points = job_text(blocks, jobs)
    (folder / "model_jobs.txt").write_text(text)
    results = folder / "model_results.txt"
    results.unlink(missing_ok=True)
    program = folder / "conversions.vvp"

    compile_line = ["iverilog", "-g2012", f"-Pconversions.POINTS={points}", "-s", "conversions", "-o", str(program)]
    steps = [(compile_line + [str(path) for path in sources], "iverilog"),
             (["vvp", "-n", str(program), f"+jobs={folder / 'model_jobs.txt'}", f"+results={results}"], "vvp")]
    for command, name in steps:
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise DataError(f"{name} is not installed") from None
        except subprocess.TimeoutExpired:
            raise DataError(f"{name} ran past 600 s") from None
        log = run.stdout + run.stderr
        (folder / f"model_{name}.log").write_text(log)
        if run.returncode != 0 or re.search(r"(^|: )error", log, re.MULTILINE | re.IGNORECASE):
            raise DataError(f"{name} failed: {log.strip()[-400:]}")
    if not results.is_file():
        raise DataError("the model wrote no results")
    return parse_results(results.read_text(), jobs, values, blocks)


# =============================================================================
# Command line
# =============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run model conversions from a file of block figures.")
    parser.add_argument("blocks", help="JSON file of block figures")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--x", type=float, nargs="+", help="sensor positions")
    where.add_argument("--delta", type=float, nargs="+", help="dC in F, converted to x with the nominal sensor")
    parser.add_argument("--cycles", type=int, default=1024, choices=[64, 1024])
    parser.add_argument("--code", type=int, default=None, help="trim code (default: the block benches' own)")
    parser.add_argument("--vdd", type=float, help="supply of the zero charge (default: the corner's own)")
    parser.add_argument("--temp", type=float, help="temperature of the zero charge")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed of A2's offset (0: nominal)")
    parser.add_argument("--lin", action="store_true", help="LIN mode")
    parser.add_argument("--trima", type=int, default=None, help="Calpha trim code (default: the block benches' own)")
    parser.add_argument("--folder", default="build/model", help="working folder")
    options = parser.parse_args(arguments)

    path = Path(options.blocks)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        blocks = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    check_blocks(blocks)
    code = blocks["code"] if options.code is None else options.code
    q_inj, vos2 = zero_charge(blocks, options.vdd, options.temp, options.seed)
    positions = options.x if options.x is not None else list(x_for_delta(options.delta, blocks, code))
    trima = blocks["codea"] if options.trima is None else options.trima
    jobs = [Job(float(x), options.cycles, code, q_inj, vos2, int(options.lin), trima) for x in positions]
    print("x count ovr fraction")
    for job, result in zip(jobs, simulate(blocks, jobs, options.folder)):
        print(f"{job.x:.6f} {result.count} {result.ovr} {result.fraction:.4f}")


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
