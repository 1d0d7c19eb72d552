# =============================================================================
# zero_grid.py    Zero count over supply and temperature
# =============================================================================

import os
import sys

import model
import model_bench
from wavedata import DataError, main_guard, run_folder, say

SUPPLIES = [2.7, 3.3, 3.6]
TEMPERATURES = [-40.0, 0.0, 27.0, 85.0, 125.0]
GRID = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]


def zero_counts(blocks, folder):
    """{(vdd, temp): (count, fractional count)} of the nominal part, trimmed at 27 C and 3.3 V."""
    code, _ = model_bench.trim_code(blocks)
    jobs = [model.Job(0.0, model_bench.CYCLES, code, *model.zero_charge(blocks, *point)) for point in GRID]
    results = model.simulate(blocks, jobs, folder)
    return code, {point: (result.count, result.fraction) for point, result in zip(GRID, results)}


def main():
    try:
        import blocks as block_benches
    except ImportError as error:
        raise DataError(f"the block benches cannot be loaded: {error}") from None

    folder = run_folder()
    measured = block_benches.measure(folder, os.environ, drift=True, drift_points=GRID, seeds=[])
    code, found = zero_counts(measured, folder / "model")
    say("trim_code", code)
    for point, (count, fraction) in found.items():
        name = block_benches.label(point)
        say(f"zero_count_{name}", count)
        say(f"zero_frac_{name}", fraction)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
