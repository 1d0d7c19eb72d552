# =============================================================================
# steps.py    Integrator step ratio from a conversion waveform
# =============================================================================

import os
import sys

import numpy as np

from wavedata import DataError, column, crossings, main_guard, read_table, run_folder, sample, say


def classify(table, analog_high, logic_high):
    """Integration steps, one a phi1, with the sensor setting, decision and enables that made each."""
    time = column(table, "time")
    clock = column(table, "clk")
    rises = crossings(time, clock, logic_high / 2)
    falls = crossings(time, clock, logic_high / 2, rising=False)
    if len(rises) < 3:
        raise DataError("fewer than three clock cycles in the record")
    found = []
    for rise in rises:
        before, after = falls[falls < rise], falls[falls > rise]
        if not len(before) or not len(after):
            continue
        fall = after[0]
        next_rise = rises[rises > fall]
        if not len(next_rise):
            continue
        held_before = (before[-1] + rise) / 2
        held_after = (fall + next_rise[0]) / 2
        middle = (rise + fall) / 2

        def level(name, when=middle, high=analog_high):
            return bool(sample(time, column(table, name), when) > high / 2)

        step = sample(time, column(table, "out"), held_after) - sample(time, column(table, "out"), held_before)
        found.append({
            "step": float(step),
            "x_high": level("xsel", held_before),
            "cr": level("cr_en"),
            "ch": level("ch_en"),
            "d": level("d"),
        })
    return found


def ratios(steps):
    """(step ratio, half-step ratio): (s(x high) - s(x low)) / Cr step, and Ch step / Cr step."""

    def mean(x_high, reference, ch=False):
        chosen = [one["step"] for one in steps
                  if one["x_high"] == x_high and one["ch"] == ch and (ch or one["cr"]) and (one["d"] and one["cr"]) == reference]
        return np.mean(chosen) if chosen else None

    high, high_reference, low = mean(True, False), mean(True, True), mean(False, False)
    if None in (high, high_reference, low):
        return None, None
    reference = high - high_reference
    first = [one for one in steps if one["ch"]]
    half = None
    if first:
        plain = high if first[0]["x_high"] else low
        half = (plain - first[0]["step"]) / reference
    return (high - low) / reference, half


def main():
    folder = run_folder()
    analog_high = float(os.environ.get("SIGNOFF_VDD", "nan"))
    logic_high = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not (np.isfinite(analog_high) and np.isfinite(logic_high)):
        raise DataError("SIGNOFF_VDD and SIGNOFF_VDDD must be set")
    steps = classify(read_table(folder / "steps.dat"), analog_high, logic_high)
    ratio, half = ratios(steps)
    say("half_step_ratio", half)
    say("ratio", ratio)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
