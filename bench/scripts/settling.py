# =============================================================================
# settling.py    Bias start-up time after a supply ramp
# =============================================================================

import os
import sys

import numpy as np

from wavedata import DataError, crossings, main_guard, read_table, run_folder, say

BAND = 0.05
SUPPLY_SHARE = 0.9


def startup_time(time, supply, current, running, final_supply):
    """Seconds from the supply reaching 90 % of final to the current staying within 5 % of running.

    None where the current is still outside the band at the end of the record.
    """
    time, supply, current, running = (np.asarray(value, float) for value in (time, supply, current, running))
    if np.any(np.abs(running) < 1e-9):
        raise DataError("the running copy carries no current, so there is nothing to compare with")
    ramped = crossings(time, supply, SUPPLY_SHARE * final_supply)
    if not len(ramped):
        raise DataError(f"the supply never reaches {SUPPLY_SHARE * final_supply:.3g} V")
    outside = np.nonzero(np.abs(current - running) > BAND * np.abs(running))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        return None
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, settled - ramped[0])


def main():
    folder = run_folder()
    files = sorted(folder.glob("startup_*.dat"))
    if not files:
        raise DataError(f"no startup_*.dat in {folder}")
    final_supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(final_supply):
        raise DataError("SIGNOFF_VDD is not set")
    for path in files:
        table = read_table(path)
        if len(table) != 4:
            raise DataError(f"{path} needs the columns time, supply, current and running current")
        time, supply, current, running = table.values()
        seconds = startup_time(time, supply, current, running, final_supply)
        name = path.stem.removeprefix("startup_")
        say(f"time_{name}_us", None if seconds is None else seconds * 1e6)
        say("time_us", None if seconds is None else seconds * 1e6)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
