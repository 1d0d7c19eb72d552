# =============================================================================
# residue.py    Fractional count from the integrator residue
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from wavedata import DataError, column, crossings, sample


@dataclass
class Residue:
    strobe: float       # s, comparator strobe that takes the last counted decision
    decision: int       # d[N]
    residue: float      # V, A2 output above VREF at that strobe, v[N]
    reference: float    # V, VREF at that strobe


def last_strobes(table, logic_high, analog_high):
    """The state after integration N of every conversion in a record, one Residue each.

    The logic sets DONE on the falling CLK edge after the one that ends
    integration N, and the comparator strobes on the rise of P2 that follows
    that earlier edge. DEC holds the decision through the next phi1.
    """
    time = column(table, "time")
    done_rises = crossings(time, column(table, "v(done)"), logic_high / 2)
    if not len(done_rises):
        raise DataError("DONE never rose, so no conversion ended")
    clock_falls = crossings(time, column(table, "v(clk)"), logic_high / 2, rising=False)
    if len(clock_falls) < 3:
        raise DataError("fewer than three falling CLK edges in the record")
    period = float(np.median(np.diff(clock_falls)))
    strobes = crossings(time, column(table, "v(xdut.p2)"), analog_high / 2)
    found = []
    for rise in done_rises:
        nearest = int(np.argmin(abs(clock_falls - rise)))
        if abs(clock_falls[nearest] - rise) > period / 4:
            raise DataError(f"DONE rose at {rise * 1e6:.4g} us, away from any falling CLK edge")
        if nearest < 1:
            raise DataError(f"DONE rose at {rise * 1e6:.4g} us, before the second falling CLK edge")
        last_edge, done_edge = clock_falls[nearest - 1], clock_falls[nearest]
        within = strobes[(strobes > last_edge) & (strobes < last_edge + period / 2)]
        if not len(within):
            raise DataError(f"no rise of P2 in the half cycle after the falling CLK edge at {last_edge * 1e6:.4g} us")
        strobe = float(within[0])
        reference = float(sample(time, column(table, "v(vref)"), strobe))
        residue = float(sample(time, column(table, "v(xdut.aout)"), strobe)) - reference
        held = float(sample(time, column(table, "v(dec)"), done_edge - period / 4))
        found.append(Residue(strobe, int(held > logic_high / 2), residue, reference))
    return found


def fractional_count(count, decision, residue, ci, cr, reference):
    """N dC/Cr from the count m, the last counted decision d[N] and the residue v[N].

    Integration 1 takes half a step (Ch) and integration k takes d[k-1], so
    Ci v[N] = N dC Vr - Cr Vr (1/2 + m - d[N]).
    """
    for name, value in (("Ci", ci), ("Cr", cr), ("VREF", reference)):
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"{name} is {value}, not a positive number")
    if decision not in (0, 1):
        raise DataError(f"decision {decision} is neither 0 nor 1")
    return count - decision + 0.5 + residue * ci / (cr * reference)
