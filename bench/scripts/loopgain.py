# =============================================================================
# loopgain.py    Phase margin of each broken loop of a bench
# =============================================================================

import sys

import numpy as np

from wavedata import DataError, column, main_guard, read_table, run_folder, say


def phase_margin(frequency, loop):
    """(phase margin in degrees, unity-gain frequency) of a return ratio T, positive real at DC.

    None for both where |T| never falls through 1, or where the loop gain at the lowest
    frequency is not that of negative feedback.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1 or abs(phase[0]) > 90:
        return None, None
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        return None, None
    index = below[0]
    # Interpolate on log frequency and log magnitude.
    left, right = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = left / (left - right)
    unity = 10 ** (np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + angle, unity


def main():
    folder = run_folder()
    files = sorted(folder.glob("loop_*.dat"))
    if not files:
        raise DataError(f"no loop_*.dat in {folder}")
    for path in files:
        name = path.stem.removeprefix("loop_")
        table = read_table(path)
        loops = [key for key in table if key != "frequency"]
        if len(loops) != 1:
            raise DataError(f"{path} must hold one complex loop gain, not {', '.join(loops) or 'nothing'}")
        margin, unity = phase_margin(column(table, "frequency").real, table[loops[0]])
        say(f"pm_{name}_deg", margin)
        say(f"ugf_{name}_hz", unity)
        say("pm_deg", margin)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
