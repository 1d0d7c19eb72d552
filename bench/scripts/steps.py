# =============================================================================
# steps.py    Integrator step ratio from a conversion waveform
# =============================================================================

import os
import sys
from collections import namedtuple

import numpy as np

from wavedata import DataError, column, crossings, main_guard, read_table, run_folder, sample, say


# Read A2's output late in phi2. While A1 samples x = 0.75 it draws its charge
# through VREF, and A2's output follows VREF by a few tenths of a millivolt
# until about 0.7 of phi2.
HELD_SHARE = 0.9

Held = namedtuple("Held", "rise step before middle")


def held_steps(time, clock, out, share=HELD_SHARE):
    """Every phi1 with a phi2 on each side: its start, the held output after it less the held output before it, the time of the read before and the middle of the phi1."""
    level = (np.max(clock) + np.min(clock)) / 2
    rises = crossings(time, clock, level)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < 3:
        raise DataError("fewer than three clock cycles in the record")
    found = []
    for rise in rises:
        before, after = falls[falls < rise], falls[falls > rise]
        if not len(before) or not len(after):
            continue
        next_rise = rises[rises > after[0]]
        if not len(next_rise):
            continue
        held_before = before[-1] + share * (rise - before[-1])
        held_after = after[0] + share * (next_rise[0] - after[0])
        step = sample(time, out, held_after) - sample(time, out, held_before)
        found.append(Held(float(rise), float(step), float(held_before), float((rise + after[0]) / 2)))
    return found


def classify(table, analog_high):
    """Integration steps, one a phi1, with the sensor setting, decision and enables that made each."""
    time = column(table, "time")
    found = []
    for held in held_steps(time, column(table, "clk"), column(table, "out")):

        def level(name, when=held.middle):
            return bool(sample(time, column(table, name), when) > analog_high / 2)

        found.append({
            "step": held.step,
            "x_high": level("xsel", held.before),
            "cr": level("cr_en"),
            "ch": level("ch_en"),
            "d": level("d"),
            "reset": level("rst") if "rst" in table else None,
        })
    return found


def ratios(steps):
    """(step ratio, half-step ratio): (s(x high) - s(x low)) / Cr step, and Ch step / Cr step."""

    def active(one):
        # Without a reset record, the cycles with both enables low are the reset ones.
        if one["reset"] is None:
            return one["ch"] or one["cr"]
        return not one["reset"]

    def mean(x_high, reference, ch=False):
        chosen = [one["step"] for one in steps
                  if active(one) and one["x_high"] == x_high and one["ch"] == ch
                  and (one["d"] and one["cr"]) == reference]
        return np.mean(chosen) if chosen else None

    high, high_reference, low = mean(True, False), mean(True, True), mean(False, False)
    if None in (high, high_reference, low):
        return None, None
    reference = high - high_reference
    first = [one for one in steps if one["ch"] and active(one)]
    half = None
    if first:
        plain = high if first[0]["x_high"] else low
        half = (plain - first[0]["step"]) / reference
    return (high - low) / reference, half


def main():
    folder = run_folder()
    analog_high = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(analog_high):
        raise DataError("SIGNOFF_VDD must be set")
    steps = classify(read_table(folder / "steps.dat"), analog_high)
    ratio, half = ratios(steps)
    if half is not None:
        say("half_step_ratio", half)
    say("ratio", ratio)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
