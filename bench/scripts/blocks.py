# =============================================================================
# blocks.py    Block figures of the model from signal-path runs
# =============================================================================

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from steps import held_steps
from wavedata import DataError, column, crossings, logged_values, main_guard, read_table, run_folder, sample, say

ROOT = Path(__file__).resolve().parents[2]
COMMON = ROOT / "bench" / "common"

# -----------------------------------------------------------------------------
# Sensor, points and schedule
# -----------------------------------------------------------------------------

C0, ALPHA = 2e-12, 0.64
POSITIONS = [0.0, 0.2, 0.4, 0.6, 0.65, 0.7, 0.75]
LIN_POSITIONS = [0.2, 0.75]
CHA_SHARE = 2 / 12
TRIM_STEPS = 64
DRIFT_POINTS = [(2.7, -40.0), (2.7, 125.0), (3.6, -40.0), (3.6, 125.0), (3.3, 27.0)]
SEEDS = [1, 2, 3, 4, 5]

PERIOD = 1e-6
FIRST = 2          # cycle of the first integration, after two reset cycles
PROCESSES = 3


def sensor(x):
    return C0 * (1 - ALPHA * x) / (1 - x)


class Group:
    """Integrations after one reset, all with the same sensor (None: no sensor)."""

    def __init__(self, name, capacitance, reference=(False,), half=(False,), lin=None):
        self.name = name
        self.capacitance = capacitance
        self.reference = list(reference)
        self.half = list(half)
        self.lin = [False] * len(self.reference) if lin is None else list(lin)
        if not len(self.reference) == len(self.half) == len(self.lin):
            raise ValueError("one Cr, one Ch and one LIN setting an integration")


def nominal_groups():
    """Two runs of about equal length.

    No sensor, the seven positions, Ch at x = 0, Cr after x = 0.75, and a LIN
    decision of 1 after x = 0.2 and x = 0.75. The comparator decides 1 after
    the first integration at both, since the charge there is 0.19 pC or more.
    """
    first = [Group("none", None), Group("x0", sensor(0.0)),
             Group("x0.2", sensor(0.2), reference=(False, False), half=(False, False), lin=(False, True)),
             Group("x0.4", sensor(0.4)), Group("half", sensor(0.0), half=(True,))]
    second = [Group(f"x{x:g}", sensor(x)) for x in POSITIONS[3:-1]]
    second.append(Group("x0.75", sensor(0.75), reference=(False, True, False), half=(False, False, False),
                        lin=(False, False, True)))
    return [first, second]


def timeline(groups):
    """Start cycle of each group and the cycle after the last read.

    A group starting at cycle c leaves reset early in the phi2 of c, integrates
    in the phi1 of c to c + n - 1 and is read in the phi2 of c to c + n. The
    reset closes again at the end of that last phi2, and the next group starts
    one cycle later, so its sensor is set in a phi1 spent in reset.
    """
    starts, cycle = [], FIRST
    for group in groups:
        starts.append(cycle)
        cycle += len(group.reference) + 1
    return starts, cycle - 1


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def pwl(initial, changes, edge=2e-9):
    """PWL text for a level 0 or 1 that starts at initial and changes at the given times (seconds)."""
    points = [(0.0, initial)]
    level = initial
    for when, new in sorted(changes):
        if new == level:
            continue
        if when <= points[-1][0] + edge:
            raise ValueError(f"changes at {when} s are closer than one edge")
        points += [(when, level), (when + edge, new)]
        level = new
    return "PWL(" + " ".join(f"{when:.6g} {'{vdd}' if value else 0}" for when, value in points) + ")"


def signal_path_deck(name, header, netlist, groups):
    """Deck for the signal path running the groups one after another, writing NAME.dat, and its stop time."""
    starts, last = timeline(groups)
    stop = (last + 0.6) * PERIOD
    reset, reference, half, lin = [], [], [], []
    for group, start in zip(groups, starts):
        count = len(group.reference)
        reset += [(start + 0.1, 0), (start + count + 0.47, 1)]
        for index in range(count):
            reference += [((start + index + 0.25), group.reference[index]), ((start + index + 1.25), 0)]
            half += [((start + index + 0.25), group.half[index]), ((start + index + 1.25), 0)]
            lin += [((start + index + 0.25), group.lin[index]), ((start + index + 1.25), 0)]
    lines = [
        f"* blocks {name}: held steps on the signal path",
        f".include {header}",
        f".include {netlist}",
        f".param tclk = {PERIOD:g}",
        f".include {COMMON / 'signal_path.sp'}",
        "",
        f"VRST    rst_s   0  {pwl(1, [(when * PERIOD, level) for when, level in reset])}",
        f"VCREN   cren_s  0  {pwl(0, merged(reference))}",
        f"VLIN    lin_s   0  {pwl(0, merged(lin))}",
        f"VCHEN   chen_s  0  {pwl(0, merged(half))}",
        "",
    ]

    # one capacitor and switch for each sensor value, closed from the reset phi1 before its group
    for index, (group, start) in enumerate(zip(groups, starts)):
        if group.capacitance is None:
            continue
        count = len(group.reference)
        on = 0 if start == FIRST else start - 0.25
        changes = [(on * PERIOD, 1)] if on else []
        changes.append(((start + count + 0.75) * PERIOD, 0))
        lines += [
            f"CS{index}  sns  s{index}  {group.capacitance:.6g}",
            f"SS{index}  exc  s{index}  sel{index}  0  sensor_switch",
            f"VS{index}  sel{index}  0  {pwl(0 if on else 1, changes)}",
        ]
    lines += [
        ".model sensor_switch sw vt=1.0 vh=0.1 ron=1 roff=1e13",
        "",
        f".tran 5n {stop:.6g} 0 5n",
        ".save v(clk) v(aout) v(vref)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let clk = v(clk)",
        "let out = v(aout)",
        "let vref = v(vref)",
        f"wrdata {name}.dat clk out vref",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def merged(changes):
    """Enable changes in cycles, with a fall and a rise at the same time cancelled."""
    level_at = {}
    for when, level in changes:
        if level or when not in level_at:
            level_at[when] = level
    return [(when * PERIOD, level) for when, level in sorted(level_at.items())]


# -----------------------------------------------------------------------------
# A2 in reset and the comparator against it
# -----------------------------------------------------------------------------

# Integrator pins in phi2 with the reset closed: D, CR_EN, CH_EN, LIN_EN, RST,
# then P1 P1B P2 P2B P1E P1EB P2E P2EB.
HELD_PINS = "0 0 0 0 vdda 0 vdda vdda 0 0 vdda vdda 0"

TRIM_SOURCES = "\n".join(f"ETR{bit}  tr{bit}  0  vdda  0  {{bit{bit}}}\nETRN{bit} trn{bit} 0  vdda  0  {{1-bit{bit}}}\n"
                         f"ETA{bit}  ta{bit}  0  vdda  0  {{abit{bit}}}\nETAN{bit} tan{bit} 0  vdda  0  {{1-abit{bit}}}"
                         for bit in range(6))


def follower_deck(title, header, netlist, points, gain):
    """A2 as a follower (reset closed, phi2): OUT - VREF at each (VDDA, temperature), A2's gain at 10 Hz, array values."""
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {COMMON / 'values.sp'}",
        ".param chold = {12*(cap_carea*16.28*16.28 + 40e-18*4*16.28)}",
        ".csparam ckit = {ckit}",
        ".csparam cunit = {cunit}",
        ".csparam ccunit = {ccunit}",
        ".csparam caunit = {caunit}",
        ".csparam ctrim = {ctrim}",
        ".csparam chold = {chold}",
        ".csparam code = {code}",
        ".csparam codea = {codea}",
        "",
        "VDDA    vdda    0       {vdd}",
        "VREF    vref_s  0       1.0",
        "RREF    vref_s  vref    100",
        TRIM_SOURCES,
        "XBIAS   vdda  0     ibsh  ibint ibcmp ibgr  bias",
        "XRAIL   vref  rail  ibgr  vdda  0     gaterail",
        f"XINT    t     tb    aout  cio   vref  rail  tr5   tr4   tr3   tr2   tr1   tr0   trn5  trn4  trn3  trn2  trn1  trn0"
        f"  ta5   ta4   ta3   ta2   ta1   ta0   tan5  tan4  tan3  tan2  tan1  tan0"
        f"  {HELD_PINS}  ibint vdda  0  integrator",
        "XCMP    aout  vref  0     dcmp  ibcmp vdda  0     comparator",
        "VPROBE  cio   aout  dc 0 ac 1",
        "",
        "* Offset drift is tens of microvolts, so the tolerances are far tighter than",
        "* in the transient decks. Without a start at VREF for A2's loop and a state",
        "* for the comparator's output latch, the operating point at ff_cold fell back",
        "* to a transient one for some seeds.",
        ".options reltol=1e-6 vntol=1e-8",
        ".nodeset v(xcmp.q)={vdd} v(xcmp.qb)=0 v(aout)=1 v(cio)=1 v(t)=1 v(xint.s)=1",
        "* A2's inner nodes and the bias core at the levels of a converged run, so",
        "* that no mismatch seed falls back to a transient operating point at ss.",
        ".nodeset v(xbias.p)={vdd-0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0",
        "+ v(xint.xa2_tail)=1.63 v(xint.xa2_fl)=0.39 v(xint.xa2_fr)=0.38 v(xint.xa2_x)={vdd-0.82}",
        "+ v(xint.xa2_y)={vdd-0.28} v(xint.xa2_z)={vdd-0.28} v(rail)=2.2",
        ".control",
        "echo \"ckit_1 = $&ckit\"",
        "echo \"cunit_1 = $&cunit\"",
        "echo \"ccunit_1 = $&ccunit\"",
        "echo \"caunit_1 = $&caunit\"",
        "echo \"ctrim_1 = $&ctrim\"",
        "echo \"chold_1 = $&chold\"",
        "echo \"code_1 = $&code\"",
        "echo \"codea_1 = $&codea\"",
    ]
    for index, (vdd, temp) in enumerate(points, 1):
        lines += [
            f"alter vdda dc = {vdd:g}",
            f"option temp = {temp:g}",
            "op",
            "let vos = v(aout) - v(vref)",
            "let vr = v(vref)",
            f"echo \"vos_{index} = $&vos\"",
            f"echo \"vref_{index} = $&vr\"",
        ]
        if gain and index == 1:
            lines += [
                "ac lin 1 10 10",
                "let gain = mag(v(aout)/(v(xint.s) - v(vref)))",
                "echo \"gain_1 = $&gain\"",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# The comparator strobes at 4 MHz while A2's reference input ramps 3 mV each
# way about VREF, 0.5 mV a strobe. A2 follows it, so OUT - VREF at each strobe
# is the comparator's input.
STROBE = 250e-9
RAMP = 3e-3
RAMP_TIME = 12 * STROBE


def comparator_deck(title, header, netlist):
    start = 2 * STROBE
    stop = start + 2 * RAMP_TIME + STROBE
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {COMMON / 'values.sp'}",
        "",
        "VDDA    vdda_s  0       {vdd}",
        "RDDA    vdda_s  vdda    0.5",
        "CDDA    vdda    0       1n",
        "VREF    vref_s  0       1.0",
        "RREF    vref_s  vref    100",
    ]
    lines += [f"XCDR{unit}  vref  0  cap_cmim w=16.28u l=16.28u" for unit in range(1, 11)]
    lines += [
        f"VIN     vin_s   0       PWL(0 {1 - RAMP:.6g} {start:.6g} {1 - RAMP:.6g} {start + RAMP_TIME:.6g} {1 + RAMP:.6g}"
        f" {start + 2 * RAMP_TIME:.6g} {1 - RAMP:.6g})",
        "RIN     vin_s   vin     100",
        f"VSTR    str_s   0       PULSE(0 {{vdd}} {STROBE / 2:.6g} 2n 2n {STROBE / 2 - 2e-9:.6g} {STROBE:.6g})",
        "RSTR    str_s   strobe  50",
        TRIM_SOURCES,
        "XBIAS   vdda  0     ibsh  ibint ibcmp ibgr  bias",
        "XRAIL   vref  rail  ibgr  vdda  0     gaterail",
        f"XINT    t     tb    aout  aout  vin   rail  tr5   tr4   tr3   tr2   tr1   tr0   trn5  trn4  trn3  trn2  trn1  trn0"
        f"  ta5   ta4   ta3   ta2   ta1   ta0   tan5  tan4  tan3  tan2  tan1  tan0"
        f"  {HELD_PINS}  ibint vdda  0  integrator",
        "XCMP    aout  vref  strobe d     ibcmp vdda  0     comparator",
        "",
        "* same tolerance and solver as the signal path",
        ".options trtol=1 klu",
        f".tran 1n {stop:.6g} 0 5n",
        ".save v(strobe) v(aout) v(vref) v(d)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let strobe = v(strobe)",
        "let input = v(aout) - v(vref)",
        "let d = v(d)",
        "wrdata comparator.dat strobe input d",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# -----------------------------------------------------------------------------
# Corner header
# -----------------------------------------------------------------------------

def corner_header(text, vdd=None, temp=None, seed=None):
    """The corner's header at another VDDA or temperature, or with the MOS mismatch sections and a seed."""
    lines = text.splitlines()
    found = {"vdd": False, "temp": False, "mos": False}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            found["vdd"] = True
            if vdd is not None:
                lines[index] = f".param vdd={vdd:g}"
        elif key == ".temp":
            found["temp"] = True
            if temp is not None:
                lines[index] = f".temp {temp:g}"
        elif key == ".lib" and len(words) == 3 and words[2].lower().startswith("mos_"):
            found["mos"] = True
            if seed is not None and not words[2].lower().endswith("_mismatch"):
                lines[index] = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif key.startswith(".option") and seed is not None:
            lines[index] = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line)
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise DataError(f"the corner header has no {', '.join(missing)} line")
    if seed is not None and not any(re.search(rf"\bseed={seed}\b", line) for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# A singular matrix before gmin stepping is normal for these decks. A failed
# operating point that ngspice replaces by a transient one is not, because it
# leaves the latches undecided.
FAILURE = re.compile(r"timestep too small|aborted|error|transient op", re.IGNORECASE)


def run_decks(folder, decks, environment):
    """Run {name: deck text} with ngspice, at most PROCESSES at a time; raise if any fails."""
    folder.mkdir(parents=True, exist_ok=True)

    def one(name):
        (folder / f"{name}.sp").write_text(decks[name])
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(environment))
        text = (folder / f"{name}.log").read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if result.returncode or bad:
            return f"{name}: exit {result.returncode}; {'; '.join(bad[:3]) or 'no message'}"
        return None

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        problems = [problem for problem in pool.map(one, list(decks)) if problem]
    if problems:
        raise DataError("simulation failed: " + " | ".join(problems))


def read_run(path, stop):
    """A wrdata table that must reach the stop time."""
    table = read_table(path)
    if column(table, "time")[-1] < stop * (1 - 1e-6):
        raise DataError(f"{path} ends at {column(table, 'time')[-1]:.4g} s, before {stop:.4g} s")
    return table


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def group_steps(table, groups):
    """Held steps of every integration of every group, in volts, as steps.py reads them."""
    time = column(table, "time")
    found = held_steps(time, column(table, "clk"), column(table, "out"))
    rises = np.array([held.rise for held in found])
    starts, _ = timeline(groups)
    result = {}
    for group, start in zip(groups, starts):
        steps = []
        for index in range(len(group.reference)):
            wanted = (start + index + 0.5) * PERIOD
            near = np.nonzero(np.abs(rises - wanted) < 0.1 * PERIOD)[0]
            if len(near) != 1:
                raise DataError(f"no phi1 at {wanted:.4g} s for group {group.name}")
            steps.append(found[near[0]].step)
        result[group.name] = steps
    return result


def charges(steps, ci, ccomp, vref):
    """Charges a cycle from held steps: A1 at each position, Cr, Ch and the zero-input charge."""
    wanted = ["none", "half"] + [f"x{x:g}" for x in POSITIONS]
    missing = [name for name in wanted if name not in steps]
    if missing:
        raise DataError(f"no held steps for {', '.join(missing)}")
    zero = steps["none"][0]
    return {
        "q_a1": [ci * (steps[f"x{x:g}"][0] - zero) for x in POSITIONS],
        "q_cr": ci * (steps[f"x{POSITIONS[-1]:g}"][0] - steps[f"x{POSITIONS[-1]:g}"][1]),
        "q_ch": ci * (steps["x0"][0] - steps["half"][0]),
        "q_zero": zero_charge(zero, ci, ccomp, vref),
    }


def check_charges(found, cr, ch, vref, tolerance=0.05, gain_range=0.25):
    """Raise if a charge is far from its capacitor's, as after a missed decision or a sensor switch that did not close.

    A1's charges are held to one common gain, so that a real gain error of
    the sample/hold (CH against Cf) is measured and passed to the model,
    while a point taken at the wrong sensor setting still stands out.
    """
    wanted = [("q_cr", found["q_cr"], cr * vref), ("q_ch", found["q_ch"], ch * vref)]
    for name, charge, ideal in wanted:
        if not abs(charge - ideal) <= tolerance * ideal:
            raise DataError(f"{name} is {charge:.4g} C against {ideal:.4g} C from its capacitor")

    gains = [charge / (sensor(x) * vref) for x, charge in zip(POSITIONS, found["q_a1"])]
    common = float(np.median(gains))
    if not abs(common - 1) <= gain_range:
        raise DataError(f"A1 delivers {common:.4g} of its sensor charge")
    for x, gain in zip(POSITIONS, gains):
        if not abs(gain - common) <= tolerance / 2 * common:
            raise DataError(f"q_a1 at x = {x:g} is {gain:.4g} of its sensor charge, the other points {common:.4g}")


def lin_charges(steps, q_a1, ci, calpha, vref):
    """a_ch and the charge of a LIN decision of 1 less CHb's share, from the two LIN positions.

    A LIN decision of 1 adds -(1 - a_ch) q_a1(x) + Calpha Vr + q_d to the
    charge of the cycle, so its slope against A1's charge gives a_ch and its
    rest Calpha Vr + q_d. calpha holds the applied trim.
    """
    missing = [f"x{x:g}" for x in LIN_POSITIONS if f"x{x:g}" not in steps]
    if missing:
        raise DataError(f"no held steps for {', '.join(missing)}")
    delivered = [q_a1[POSITIONS.index(x)] for x in LIN_POSITIONS]

    # the LIN integration is the last of its group
    added = [ci * (steps[f"x{x:g}"][-1] - steps[f"x{x:g}"][0]) for x in LIN_POSITIONS]
    slope = (added[1] - added[0]) / (delivered[1] - delivered[0])
    a_ch = 1 + slope
    rest = added[0] + (1 - a_ch) * delivered[0]
    return {"a_ch": a_ch, "lin_x": list(LIN_POSITIONS), "q_lin": added, "q_d": rest - calpha * vref}


def check_lin(found, calpha, vref, share_range=(0.3, 3), rest=0.1):
    """Raise if CHa/CH is far from two units of twelve or q_d from zero, as after a LIN decision of 0.

    A unit of CH drawn on the wrong node moves CHa/CH by half its value, which
    is measured and passed to the model, like the gain of A1's charges.
    """
    low, high = (CHA_SHARE * factor for factor in share_range)
    if not low <= found["a_ch"] <= high:
        raise DataError(f"a LIN decision keeps {found['a_ch']:.4g} of A1's charge on S, not about {CHA_SHARE:.4g}")
    if not abs(found["q_d"]) <= rest * calpha * vref:
        raise DataError(f"a LIN decision of 1 leaves q_d = {found['q_d']:.4g} C besides Calpha Vr")


def zero_charge(step, ci, ccomp, vref):
    """Charge a cycle with no sensor, less the offset capacitor's: injection and A2's offset."""
    return ci * step + ccomp * vref


def leak(gain, ct, ci):
    """A2's loss a cycle: T holds C_T V/A at the end of phi1 and returns it to VREF in phi2."""
    if not gain > 1:
        raise DataError(f"A2's gain of {gain} is not an amplifier's")
    return ct / (ci * gain)


def comparator_offset(time, strobe, difference, decision):
    """Comparator offset from an up and a down ramp: the mean of the two switching inputs.

    Each strobe's input is read as the strobe rises and its decision in the
    middle of the following low phase.
    """
    level = (np.max(strobe) + np.min(strobe)) / 2
    rises = crossings(time, strobe, level)
    falls = crossings(time, strobe, level, rising=False)
    inputs, decided = [], []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            continue
        inputs.append(sample(time, difference, rise))
        decided.append(sample(time, decision, (fall[0] + next_rise) / 2) > level)
    if len(inputs) < 4:
        raise DataError("fewer than four strobes in the record")
    inputs, decided = np.array(inputs), np.array(decided)
    top = int(np.argmax(inputs))
    switching = []
    for part, wanted in ((slice(0, top + 1), True), (slice(top, None), False)):
        levels, states = inputs[part], decided[part]
        changes = np.nonzero(states[1:] != states[:-1])[0]
        if len(changes) != 1 or states[-1] != wanted:
            raise DataError(f"the {'up' if wanted else 'down'} ramp does not switch once to {int(wanted)}")
        switching.append((levels[changes[0]] + levels[changes[0] + 1]) / 2)
    return float(np.mean(switching))


# -----------------------------------------------------------------------------
# All figures at one corner
# -----------------------------------------------------------------------------

def measure(folder, environment, drift, drift_points=DRIFT_POINTS, seeds=SEEDS):
    """Run the block decks at the corner of environment in folder/blocks, write folder/blocks.json and return it."""
    folder = Path(folder)
    work = folder / "blocks"
    work.mkdir(parents=True, exist_ok=True)
    try:
        header_text = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        corner = environment["SIGNOFF_CORNER"]
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except (KeyError, OSError, ValueError) as error:
        raise DataError(f"the corner environment is incomplete: {error}") from None
    own = (vdd, temp)
    points = [own] + [point for point in drift_points if point != own] if drift else [own]

    def header(name, **changes):
        path = work / f"header_{name}.spice"
        path.write_text(corner_header(header_text, **changes))
        return path

    decks, stops = {}, {}
    runs = nominal_groups()
    for index, groups in enumerate(runs, 1):
        decks[f"path{index}"], stops[f"path{index}"] = signal_path_deck(f"path{index}", header("corner"), netlist, groups)
    decks["follower"] = follower_deck("blocks follower: A2 offset and gain, array values", header("corner"),
                                      netlist, points, gain=True)
    decks["comparator"], stops["comparator"] = comparator_deck(
        "blocks comparator: offset against A2's output", header("corner"), netlist)
    zero_runs = {}
    if drift:
        for point in points[1:]:
            name = f"zero_{label(point)}"
            zero_runs[name] = point
            decks[name], stops[name] = signal_path_deck(
                name, header(name, vdd=point[0], temp=point[1]), netlist, [Group("none", None)])
        for seed in seeds:
            decks[f"seed{seed}"] = follower_deck(f"blocks seed{seed}: A2 offset with mismatch",
                                                 header(f"seed{seed}", seed=seed), netlist, points, gain=False)
    run_decks(work, decks, environment)

    # array values at the corner
    log = work / "follower.log"
    ckit, cunit, ccunit, caunit, ctrim, chold = (logged_values(log, name)[0]
                                                 for name in ("ckit", "cunit", "ccunit", "caunit", "ctrim", "chold"))
    code = int(round(logged_values(log, "code")[0]))
    codea = int(round(logged_values(log, "codea")[0]))
    calpha, ctrima = 2 * caunit, ctrim
    ci, cr, cc, ch = 24 * cunit, 6 * cunit, 4 * ccunit, 3 * cunit
    ccomp = cc + code * ctrim

    # Calpha and all 63 units of its trim have their top plates on T whatever
    # the code, so each takes A2's offset charge every cycle.
    ct = chold + ccomp + cr + ch + calpha + (TRIM_STEPS - 1) * ctrima
    offsets = logged_values(log, "vos")
    vrefs = logged_values(log, "vref")
    if len(offsets) != len(points) or len(vrefs) != len(points):
        raise DataError(f"{log}: {len(offsets)} operating points for {len(points)} supply and temperature points")

    # held steps on the signal path
    steps = {}
    for index, groups in enumerate(runs, 1):
        steps.update(group_steps(read_run(work / f"path{index}.dat", stops[f"path{index}"]), groups))
    result = {
        "corner": corner, "vdd": vdd, "temp": temp, "vref": vrefs[0],
        "ci": ci, "cr": cr, "cc": cc, "ctrim": ctrim, "ch": ch, "ct": ct, "code": code,
        "calpha": calpha, "ctrima": ctrima, "codea": codea,
        "x": list(POSITIONS),
    }
    result.update(charges(steps, ci, ccomp, vrefs[0]))
    check_charges(result, cr, ch, vrefs[0])
    result.update(lin_charges(steps, result["q_a1"], ci, calpha + codea * ctrima, vrefs[0]))
    check_lin(result, calpha, vrefs[0])
    result["leak"] = leak(logged_values(log, "gain")[0], ct, ci)

    table = read_run(work / "comparator.dat", stops["comparator"])
    result["vos_cmp"] = comparator_offset(column(table, "time"), column(table, "strobe"),
                                          column(table, "input"), column(table, "d"))

    if drift:
        result["zero"] = [{"vdd": vdd, "temp": temp, "q_zero": result["q_zero"]}]
        for name, point in zero_runs.items():
            step = group_steps(read_run(work / f"{name}.dat", stops[name]), [Group("none", None)])["none"][0]
            result["zero"].append({"vdd": point[0], "temp": point[1],
                                   "q_zero": zero_charge(step, ci, ccomp, vrefs[points.index(point)])})
        result["offsets"] = [{"seed": 0, "vdd": point[0], "temp": point[1], "vos": vos}
                             for point, vos in zip(points, offsets)]
        for seed in seeds:
            found = logged_values(work / f"seed{seed}.log", "vos")
            if len(found) != len(points):
                raise DataError(f"seed {seed}: {len(found)} operating points for {len(points)}")
            result["offsets"] += [{"seed": seed, "vdd": point[0], "temp": point[1], "vos": vos}
                                  for point, vos in zip(points, found)]

    (folder / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def label(point):
    """Name part for a (VDDA, temperature) point, such as 2v7_m40."""
    vdd, temp = point
    return f"{vdd:g}".replace(".", "v") + ("v" if float(vdd).is_integer() else "") + "_" + f"{temp:g}".replace("-", "m")


def report(result):
    """Print every figure as name = number."""
    for key in ("vref", "ci", "cr", "cc", "ctrim", "ch", "ct", "code", "q_cr", "q_ch", "q_zero", "leak", "vos_cmp",
                "calpha", "ctrima", "codea", "a_ch", "q_d"):
        say(key, result[key])
    say("a2_gain", result["ct"] / (result["ci"] * result["leak"]))
    for x, charge in zip(result["x"], result["q_a1"]):
        say(f"q_a1_x{x:g}".replace(".", "p"), charge)
    for x, charge in zip(result["lin_x"], result["q_lin"]):
        say(f"q_lin_x{x:g}".replace(".", "p"), charge)
    for point in result.get("zero", []):
        say(f"q_zero_{label((point['vdd'], point['temp']))}", point["q_zero"])
    for point in result.get("offsets", []):
        say(f"vos_seed{point['seed']}_{label((point['vdd'], point['temp']))}", point["vos"])


def main():
    drift = "--nominal" not in sys.argv[1:]
    report(measure(run_folder(), os.environ, drift))


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
