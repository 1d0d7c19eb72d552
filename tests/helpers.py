# =============================================================================
# helpers.py    Synthetic wrdata tables for the tests
# =============================================================================

import numpy as np


def write_table(path, columns):
    """Write columns {name: values} as ngspice's wrdata does, complex values in two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value:.8e}" for value in row) for row in np.array(data).T]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# -----------------------------------------------------------------------------
# Converter record around the last counted strobe
# -----------------------------------------------------------------------------

LOGIC = 1.2
ANALOG = 3.3
STEP = 5e-9
PERIOD = 1e-6
TIME = np.arange(0, 24e-6, STEP)
LAST = 20          # DONE rises at the falling edge of 20 us
STATES = {18: (0.06, 0), 19: (0.1, 1), 20: (-0.05, 0)}


def residue_record(done_at=LAST * PERIOD + 1.5e-9, strobe_delay=6e-9, reference=1.0):
    """CLK falls on every whole microsecond and P2 rises strobe_delay later.

    A2's output takes state k's residue in the phi1 after edge k - 1, and DEC
    takes decision k at the strobe after edge k.
    """
    phase = np.mod(TIME, PERIOD)
    clock = np.where(phase < PERIOD / 2, 0.0, LOGIC)
    strobe = np.where((phase > strobe_delay) & (phase < PERIOD / 2 - 5e-9), ANALOG, 0.0)
    output = np.full_like(TIME, reference)
    decision = np.zeros_like(TIME)
    for k, (level, bit) in STATES.items():
        output[TIME >= (k - 0.5) * PERIOD] = reference + level
        decision[TIME >= k * PERIOD + strobe_delay + 2e-9] = LOGIC * bit
    done = np.where(TIME >= done_at, LOGIC, 0.0)
    return {"time": TIME, "v(done)": done, "v(clk)": clock, "v(dec)": decision,
            "v(vref)": np.full_like(TIME, reference), "v(xdut.aout)": output, "v(xdut.p2)": strobe}
