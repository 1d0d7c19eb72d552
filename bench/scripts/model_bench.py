# =============================================================================
# model_bench.py    Model figures of the converter at one corner
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "software"))

import calibrate  # noqa: E402
import linearize  # noqa: E402
import model  # noqa: E402
from wavedata import DataError, main_guard, run_folder, say  # noqa: E402

CYCLES = 1024
ZERO_TARGET = 5
REFERENCE = (3.3, 27.0)
EXTREMES = [(2.7, -40.0), (2.7, 125.0), (3.6, -40.0), (3.6, 125.0)]
TOP = 0.75
OVR_SEARCH = 0.85

LINE = np.linspace(0, TOP, 65)
BEND = np.arange(0.6, TOP + 1e-9, 0.0025)
BEYOND = np.arange(TOP + 0.005, OVR_SEARCH + 1e-9, 0.005)
FINE_STEPS = 50


# =============================================================================
# Trim code
# =============================================================================

def trim_code(blocks, seed=0):
    """(code, predicted unclamped zero count) nearest ZERO_TARGET at 27 C and 3.3 V for a device."""
    values = model.check_blocks(blocks)
    q_inj, vos2 = model.zero_charge(blocks, *REFERENCE, seed=seed)
    x, gain_error, residue = model.a1_tables(blocks)
    q_a1 = model.C0 * values["vref"] * (1 - np.interp(0, x, gain_error)) + np.interp(0, x, residue)
    codes = np.arange(model.TRIM_CODES)
    charge = q_a1 - (values["cc"] + codes * values["ctrim"]) * values["vref"] + q_inj + values["ct"] * vos2
    predicted = CYCLES * charge / values["q_cr"]
    best = int(np.argmin(np.abs(predicted - ZERO_TARGET)))
    return best, float(predicted[best])


# =============================================================================
# Supply and temperature points
# =============================================================================

def drift_points(blocks):
    """Every (vdd, temp) of the zero charges, which must hold the four extremes and 27 C at 3.3 V."""
    entries = blocks.get("zero")
    if not isinstance(entries, list) or not entries:
        raise DataError("block figures have no zero charges over supply and temperature")
    points = []
    for entry in entries:
        point = (model.number(entry, "vdd"), model.number(entry, "temp"))
        if not any(np.allclose(point, known) for known in points):
            points.append(point)
    for wanted in EXTREMES + [REFERENCE]:
        if not any(np.allclose(point, wanted) for point in points):
            raise DataError(f"no zero charge at {wanted[0]} V and {wanted[1]} C")
    return points


def seeds(blocks):
    entries = blocks.get("offsets")
    if not isinstance(entries, list) or not entries:
        raise DataError("block figures have no A2 offsets of mismatch seeds")
    found = sorted({entry.get("seed") for entry in entries if isinstance(entry.get("seed"), int)})
    if 0 not in found or len(found) < 2:
        raise DataError("A2 offsets need seed 0 (nominal) and mismatch seeds")
    return found


# =============================================================================
# Figures
# =============================================================================

def best_line_deviation(delta, counts):
    """Largest abs deviation of counts from their least-squares line against delta."""
    delta, counts = np.asarray(delta, dtype=float), np.asarray(counts, dtype=float)
    if len(delta) < 3 or len(delta) != len(counts):
        raise DataError("too few codes below over range for a straight line")
    slope, offset = np.polyfit(delta, counts, 1)
    return float(np.max(np.abs(counts - (offset + slope * delta))))


def first_over(results):
    """Index of the first conversion with OVR set, or None."""
    for index, result in enumerate(results):
        if result.ovr:
            return index
    return None


# =============================================================================
# Calibration of a part
# =============================================================================

class Part:
    """Single model conversions at the corner's own supply and temperature, as a tester would run them."""

    def __init__(self, blocks, folder, charge):
        self.blocks = blocks
        self.folder = folder
        self.charge = charge
        self.results = {}

    def result(self, x, code, lin=0, trima=0):
        key = (float(x), int(code), int(lin), int(trima))
        if key not in self.results:
            job = model.Job(float(x), CYCLES, int(code), *self.charge, int(lin), int(trima))
            self.results[key] = model.simulate(self.blocks, [job], self.folder)[0]
        return self.results[key]


def two_point_figures(blocks, folder, charge, sweep, swept, code, trim, zero):
    """Two-point calibration of the linear mode with the calibrated Cc code, and its pressure error.

    swept holds the linear counts of sweep with code, which are reused when
    the calibration trims to the same code.
    """
    linear = swept if trim == code else model.simulate(
        blocks, [model.Job(float(x), CYCLES, trim, *charge) for x in sweep], folder / "linear")

    # Full scale is over range at cap bcs, so the linear mode is calibrated at
    # the highest point below the onset and judged up to there.
    first = first_over(linear)
    clear = [index for index in range(len(sweep) if first is None else first) if sweep[index] <= TOP]
    if not clear or sweep[clear[0]] != 0:
        raise calibrate.CalibrationError("the linear count is over range at x = 0")
    point = clear[-1]
    points = calibrate.two_point(zero, linear[point].count, float(sweep[point]), bool(linear[point].ovr))
    counts = [linear[index].count for index in clear]
    return {
        "pressure_cal_x": points.cal_x,
        "pressure_cal_count": points.cal_count,
        "pressure_cal_pct": linearize.pressure_error_two_point(sweep[clear], counts, zero, points.cal_count,
                                                               points.cal_x),
    }


def lin_figures(blocks, folder, part, span, trim):
    """LIN calibration after the Cc trim, and the pressure error with m0 read after and before the Calpha trim."""
    charge = part.charge
    lin = calibrate.calibrate_lin(trim, lambda x, trima: part.result(x, trim, 1, trima).count, CYCLES)
    results = model.simulate(blocks, [model.Job(float(x), CYCLES, trim, *charge, 1, lin.trima) for x in span],
                             folder / "lin")
    if first_over(results) is not None:
        raise calibrate.CalibrationError(f"a LIN count is over range at x = {span[first_over(results)]:g}")
    counts = [result.count for result in results]
    return {
        "lin_trima_code": lin.trima,
        "lin_trima_saturated": int(lin.saturated),
        "lin_target": lin.target,
        "lin_zero_first": lin.zero_first,
        "lin_zero_count": lin.zero_count,
        "lin_full_count": lin.full_count,
        "lin_pressure_pct": linearize.pressure_error_lin(span, counts, lin.zero_count, lin.full_count),
        "lin_pressure_zero_first_pct": linearize.pressure_error_lin(span, counts, lin.zero_first, lin.full_count),
    }


def calibration_figures(blocks, folder, charge, sweep, swept, code):
    """(figures, failures) of both calibrations. A part that one of them rejects is a failure of that mode."""
    part = Part(blocks, folder / "trims", charge)
    try:
        trim, zero = calibrate.zero_trim(lambda candidate: part.result(0.0, candidate).count)
    except calibrate.CalibrationError as error:
        return {}, [f"Cc trim: {error}"]
    found, failures = {"cal_trim_code": trim, "cal_zero_count": zero}, []
    steps = (("two-point calibration", lambda: two_point_figures(blocks, folder, charge, sweep, swept, code, trim,
                                                                 zero)),
             ("LIN calibration", lambda: lin_figures(blocks, folder, part, sweep[sweep <= TOP], trim)))
    for name, step in steps:
        try:
            found.update(step())
        except (calibrate.CalibrationError, linearize.CountError) as error:
            failures.append(f"{name}: {error}")
    return found, failures


def figures(blocks, folder):
    """(figures, failures) of the model at the corner of the block figures."""
    values = model.check_blocks(blocks)
    code, predicted = trim_code(blocks)
    points = drift_points(blocks)
    seed_list = seeds(blocks)
    own = model.zero_charge(blocks)

    # signal sweep at the corner's own supply and temperature
    sweep = np.unique(np.concatenate([LINE, BEND, BEYOND]).round(6))
    jobs = [model.Job(float(x), CYCLES, code, *own) for x in sweep]

    # zero count and its drift, nominal device and every seed
    zero_index = len(jobs)
    jobs.append(model.Job(0.0, CYCLES, code, *model.zero_charge(blocks, *REFERENCE)))

    # Each part is trimmed from its own pins, so a seed gets the code of its
    # own zero charge. The nominal code is run on every seed as well, to show
    # what a part would read without its own trim.
    drift_jobs, plain_jobs = {}, {}
    for seed in seed_list:
        own_code = trim_code(blocks, seed)[0]
        for point in points:
            charge = model.zero_charge(blocks, *point, seed=seed)
            drift_jobs[seed, point] = len(jobs)
            jobs.append(model.Job(0.0, CYCLES, own_code, *charge))
            plain_jobs[seed, point] = len(jobs)
            jobs.append(model.Job(0.0, CYCLES, code, *charge))

    results = model.simulate(blocks, jobs, folder)
    swept = results[:len(sweep)]

    # onset of over range, refined between the last clear and the first set point
    first = first_over(swept)
    if first is None:
        ovr_x = 1.0
    elif first == 0:
        ovr_x = 0.0
    else:
        fine = np.linspace(sweep[first - 1], sweep[first], FINE_STEPS + 1)[1:]
        refined = model.simulate(blocks, [model.Job(float(x), CYCLES, code, *own) for x in fine], folder / "ovr")
        ovr_x = float(fine[first_over(refined)])

    # INL over the specified range, codes below over range only
    clear = [index for index, x in enumerate(sweep) if x <= TOP and x < ovr_x and not swept[index].ovr]
    delta = model.sensor(sweep[clear]) - values["cc"] - code * values["ctrim"]
    inl = best_line_deviation(delta, [swept[index].count for index in clear])

    # zero count and drift
    zero_count = results[zero_index].count
    spreads = []
    for seed in seed_list:
        fractions = [results[drift_jobs[seed, point]].fraction for point in points]
        spreads.append(max(fractions) - min(fractions))
    least = min(results[index].count for index in drift_jobs.values())
    least_plain = min(results[index].count for index in plain_jobs.values())

    # linearized pressure error with the stored zero count
    span = sweep <= TOP
    counts = [result.count for result, keep in zip(swept, span) if keep]
    try:
        pressure = linearize.pressure_error(sweep[span], counts, zero_count, bits=10)
    except linearize.CountError as error:
        raise DataError(str(error)) from None

    found = {
        "trim_code": code,
        "zero_predicted": predicted,
        "inl_counts": inl,
        "ovr_x": ovr_x,
        "zero_count": zero_count,
        "zero_least_count": least,
        "zero_least_count_nominal_code": least_plain,
        "zero_drift_counts": max(spreads),
        "pressure_error_pct": pressure,
        "a_ch": values["a_ch"],
        "q_d": values["q_d"],
    }
    calibrated, rejected = calibration_figures(blocks, folder, own, sweep, swept, code)
    found.update(calibrated)
    failures = []
    if least == 0:
        failures.append("a zero count of 0 in the supply and temperature range")
    return found, failures + rejected


def main():
    try:
        import blocks as block_benches
    except ImportError as error:
        raise DataError(f"the block benches cannot be loaded: {error}") from None

    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER")
    measured = block_benches.measure(folder, os.environ, drift=True)
    if corner and measured.get("corner") != corner:
        raise DataError(f"block figures are of corner {measured.get('corner')}, not {corner}")
    found, failures = figures(measured, folder / "model")
    for name, value in found.items():
        say(name, value)
    if failures:
        raise DataError("; ".join(failures))


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
