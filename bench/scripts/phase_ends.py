# =============================================================================
# phase_ends.py    Phase-end levels and cycle charge of a short conversion
# =============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from conversion import level
from wavedata import DataError, column, crossings, logged_value, main_guard, read_table, run_folder, sample, say

VR = 1.0
BEFORE_EDGE = 1e-9

# A1 counts as slewing while SNS is this far from VREF
OVERDRIVE = 0.05


@dataclass
class Capacitors:
    sensor: float
    hold: float
    offset: float
    reference: float
    half: float
    integrator: float


@dataclass
class Cycle:
    phi2: dict
    phi1: dict
    decision: bool
    half: bool
    a1_phi2: float
    a1_phi1: float
    net: float
    owed: float


def capacitors(log):
    return Capacitors(*(logged_value(log, f"{name}_farad")
                        for name in ("csense", "chold", "ccomp", "cref", "chalf", "cint")))


def phase_ends(time, clock, start):
    """(end of the phi1 before cycle 1, [(end of phi2, middle of phi1, end of phi1) of each cycle]).

    Cycle 1 begins at the first falling CLK edge at or after start. CLK high is
    phi1, and each end is read just before the CLK edge that closes the phase.
    """
    middle = (np.max(clock) + np.min(clock)) / 2
    if not np.max(clock) - np.min(clock) > 0:
        raise DataError("CLK never moves")
    rises, falls = crossings(time, clock, middle), crossings(time, clock, middle, rising=False)
    falls = falls[falls >= start - 2 * BEFORE_EDGE]
    if len(falls) < 2:
        raise DataError("no whole cycle after the conversion starts")
    cycles = []
    for begin, end in zip(falls[:-1], falls[1:]):
        inside = rises[(rises > begin) & (rises < end)]
        if len(inside) != 1:
            raise DataError(f"the cycle from {begin * 1e6:.4g} us has {len(inside)} rising CLK edges")
        rise = inside[0]
        cycles.append((rise - BEFORE_EDGE, (rise + end) / 2, end - BEFORE_EDGE))
    return falls[0] - BEFORE_EDGE, cycles


def levels(table, when):
    """SNS, OUT1, T and A2's output against VREF at a time, in volts."""
    time, vref = column(table, "time"), column(table, "ref")
    return {name: float(sample(time, column(table, name) - vref, when)) for name in ("sns", "out1", "top", "aout")}


def cycles(table, caps, start, analog_high):
    time = column(table, "time")
    first_end, ends = phase_ends(time, column(table, "clk"), start)

    def high(name, when):
        return bool(sample(time, column(table, name), when) > analog_high / 2)

    found = []
    before = levels(table, first_end)
    for end2, middle1, end1 in ends:
        phi2, phi1 = levels(table, end2), levels(table, end1)
        held = phi2["out1"] - phi2["top"]
        decision = high("d", middle1) and high("crr", middle1)
        half = high("chr", middle1)
        found.append(Cycle(
            phi2=phi2, phi1=phi1, decision=decision, half=half,
            a1_phi2=caps.hold * (held - (before["out1"] - before["top"])),
            a1_phi1=caps.hold * (held - (phi1["out1"] - phi1["top"])),
            net=caps.integrator * (phi1["aout"] - before["aout"]),
            owed=(caps.sensor - caps.offset - decision * caps.reference - half * caps.half) * VR))
        before = phi1
    return found


def slew_currents(table, start, overdrive=OVERDRIVE):
    """(mean current that A1 sources in phi2, mean that it sinks in phi1) while SNS is more than overdrive from VREF.

    Time-weighted over every such stretch after start, in amperes.
    """
    time, clock, current = column(table, "time"), column(table, "clk"), column(table, "iout")
    error = column(table, "sns") - column(table, "ref")
    middle = (np.max(clock) + np.min(clock)) / 2
    width = np.gradient(time)
    after = time >= start
    sourcing = after & (clock < middle) & (error < -overdrive)
    sinking = after & (clock > middle) & (error > overdrive)
    if not np.any(sourcing) or not np.any(sinking):
        raise DataError(f"SNS is never {overdrive * 1e3:g} mV from VREF in both phases after the conversion starts")
    source = np.sum(current[sourcing] * width[sourcing]) / np.sum(width[sourcing])
    sink = -np.sum(current[sinking] * width[sinking]) / np.sum(width[sinking])
    return float(source), float(sink)


def slew_times(table, start, overdrive=OVERDRIVE):
    """(phi2, phi1) of the last cycle: time from the CLK edge that opens the phase to the last sample with SNS
    more than overdrive from VREF, in seconds. A phase that is still slewing at its end reads its whole length.
    """
    time, clock = column(table, "time"), column(table, "clk")
    error = np.abs(column(table, "sns") - column(table, "ref"))
    _, ends = phase_ends(time, clock, start)
    middle = (np.max(clock) + np.min(clock)) / 2
    end2, _, end1 = ends[-1]
    fall = crossings(time, clock, middle, rising=False)
    rise = crossings(time, clock, middle)
    opened2 = fall[fall < end2][-1]
    opened1 = rise[rise < end1][-1]
    found = []
    for opened, closed in ((opened2, end2), (opened1, end1)):
        inside = (time >= opened) & (time <= closed) & (error > overdrive)
        found.append(float(time[inside][-1] - opened) if np.any(inside) else 0.0)
    return tuple(found)


def report(found, caps):
    for index, one in enumerate(found, 1):
        for phase, values in (("phi2", one.phi2), ("phi1", one.phi1)):
            for name, value in values.items():
                say(f"{phase}_{name}_mv_{index}", value * 1e3)
        say(f"decision_{index}", float(one.decision))
        say(f"a1_phi2_error_fc_{index}", (one.a1_phi2 - caps.sensor * VR) * 1e15)
        say(f"a1_phi1_error_fc_{index}", (one.a1_phi1 - caps.sensor * VR) * 1e15)
        say(f"net_fc_{index}", one.net * 1e15)
        say(f"net_error_fc_{index}", (one.net - one.owed) * 1e15)

    a1_error, net_error = summary(found, caps)
    say("a1_error_fc", a1_error * 1e15)
    say("net_error_fc", net_error * 1e15)


def summary(found, caps):
    """(A1's charge error of largest size in any phase, mean net charge error a cycle) from cycle 2 on.

    Cycle 1 follows the integrator reset, so it is left out.
    """
    later = found[1:]
    if not later:
        raise DataError("only one cycle after the conversion starts")
    errors = [value - caps.sensor * VR for one in later for value in (one.a1_phi2, one.a1_phi1)]
    return max(errors, key=abs), float(np.mean([one.net - one.owed for one in later]))


def main():
    folder = run_folder()
    log = folder / "run.log"
    table = read_table(folder / "stretch.dat")
    caps = capacitors(log)
    start = logged_value(log, "start_time")
    found = cycles(table, caps, start, level("SIGNOFF_VDD"))
    report(found, caps)
    source, sink = slew_currents(table, start)
    say("a1_source_ua", source * 1e6)
    say("a1_sink_ua", sink * 1e6)
    slew2, slew1 = slew_times(table, start)
    say("a1_slew_phi2_ns", slew2 * 1e9)
    say("a1_slew_phi1_ns", slew1 * 1e9)


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
