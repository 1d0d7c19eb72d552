# =============================================================================
# conv64.py    Three 64-cycle conversions side by side
# =============================================================================

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import blocks as block_benches
import model
from conversion import level, report, results
from residue import fractional_count, last_strobes
from slots import Slot
from wavedata import DataError, column, logged_value, logged_values, main_guard, read_table, run_folder, say

ROOT = Path(__file__).resolve().parents[2]
POSITIONS = (0, 0.5, 0.75)
CYCLES = 64
MODEL_CLOCK = 1e6
SLOTS = ROOT / "build" / "slots"
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b", re.IGNORECASE | re.MULTILINE)


@dataclass
class Outcome:
    count: int
    over: int
    expected: float
    fraction: float


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    if not Path(value).is_file():
        raise DataError(f"{name} names {value}, which is missing")
    return Path(value)


def lin_mode():
    """True where the row asks for a LIN conversion with at = {lin = 1}."""
    text = os.environ.get("SIGNOFF_LIN", "").strip()
    if not text:
        return False
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_LIN = {text} is not a number") from None
    if value not in (0.0, 1.0):
        raise DataError(f"SIGNOFF_LIN = {text} is neither 0 nor 1")
    return value == 1.0


def positions():
    """The sensor positions of the run: one from at = {xpos = ...}, else POSITIONS."""
    text = os.environ.get("SIGNOFF_XPOS", "").strip()
    if not text:
        return POSITIONS
    try:
        position = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_XPOS = {text} is not a number") from None
    if not 0 <= position < 1:
        raise DataError(f"SIGNOFF_XPOS = {text} is outside 0 to 1")
    return (position,)


def clock_frequency():
    """The clock that the row asks for with at = {fclk = ...}, else 1 MHz."""
    text = os.environ.get("SIGNOFF_FCLK", "").strip()
    if not text:
        return 1e6
    try:
        fclk = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_FCLK = {text} is not a number") from None
    if not fclk > 0:
        raise DataError(f"SIGNOFF_FCLK = {text} is not a frequency")
    return fclk


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def write_logic(folder):
    """The logic's d_cosim wrapper, with the compiled logic beside it in the run's folder.

    ngspice neither expands $ROOT nor keeps the case of a path inside a model
    string, so each run reads its own copy of the vvp by a relative name.
    """
    compiled = ROOT / "build" / "logic" / "cdc_ctrl.vvp"
    if not compiled.is_file():
        raise DataError(f"{compiled} is missing (make logic)")
    (folder / "cdc_ctrl.vvp").write_bytes(compiled.read_bytes())
    wrapper = (ROOT / "bench" / "cdc_ctrl_cosim.sp").read_text()
    if "$ROOT/build/logic/cdc_ctrl.vvp" not in wrapper:
        raise DataError("bench/cdc_ctrl_cosim.sp no longer names $ROOT/build/logic/cdc_ctrl.vvp")
    (folder / "cdc_ctrl_cosim.sp").write_text(wrapper.replace("$ROOT/build/logic/cdc_ctrl.vvp", "./cdc_ctrl.vvp"))


def deck(index, count, position, header, netlist, fclk, lin):
    # signoff's header sets fclk and lin before the bench's own defaults in
    # setup.sp, so both are set again after the body, where the last value holds.
    return "\n".join([
        f"* conv64: conversion {index} of {count}, 64 cycles at x = {position}{' in LIN' if lin else ''}",
        f".include {header}",
        f".include {netlist}",
        ".include cdc_ctrl_cosim.sp",
        f".include {ROOT / 'circuit' / 'sample_hold.sp'}",
        f".include {ROOT / 'circuit' / 'cdc_top.sp'}",
        f".param xpos = {position}",
        f".include {ROOT / 'bench' / 'common' / 'conv64.sp'}",
        f".param fclk = {fclk:.12g}",
        f".param lin = {int(lin)}",
        ".end",
        "",
    ])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def check_run(folder, returncode):
    """Raise DataError unless the run in folder ended normally and reached its stop time."""
    log = folder / "run.log"
    if returncode != 0:
        raise DataError(f"ngspice exited with {returncode}; see {log}")
    if not log.is_file():
        raise DataError(f"{log} is missing")
    text = log.read_text(errors="replace")
    stop = STOPPED.search(text)
    if stop:
        line = text[text.rfind("\n", 0, stop.start()) + 1:text.find("\n", stop.end())].strip()
        raise DataError(f"ngspice said '{line}'; see {log}")
    stop_time = logged_value(log, "stop_time")
    reached = column(read_table(folder / "conv.dat"), "time")[-1]
    if reached < stop_time * (1 - 1e-6):
        raise DataError(f"the run stopped at {reached * 1e6:.4g} us of {stop_time * 1e6:.4g} us; see {log}")


def outcome(folder, logic_high, analog_high):
    """Count, over range, expected count and fractional count of the one conversion in folder.

    The fractional count holds for the linear mode only, so a LIN run gives None.
    """
    log = folder / "run.log"
    table = read_table(folder / "conv.dat")
    found = results(table, logic_high)
    if len(found) != 1:
        raise DataError(f"{len(found)} conversions ended in {folder / 'conv.dat'}, and one was expected")
    count, over = found[0]
    expected = logged_values(log, "expected")[0]
    if logged_value(log, "lin_mode") > 0.5:
        return Outcome(count, over, expected, None)
    state = last_strobes(table, logic_high, analog_high)[0]
    fraction = fractional_count(count, state.decision, state.residue,
                                logged_value(log, "ci_farad"), logged_value(log, "cr_farad"), state.reference)
    return Outcome(count, over, expected, fraction)


class Conversion:
    """One conversion deck, run as its own ngspice process in its own folder."""

    def __init__(self, folder, index, count, position, lin, slots=SLOTS):
        self.folder = folder / f"conversion_{index}"
        self.index = index
        self.count = count
        self.position = position
        self.lin = lin
        self.process = None
        self.thread = None
        self.stopped = threading.Event()
        self.slot = Slot(slots)

    def start(self, header, netlist, fclk):
        """Write the deck and start ngspice once a place is free (slots.py), in a thread of its own.

        The place is given back as soon as ngspice ends, so that a run whose
        other conversions still wait for places never holds one idle.
        """
        self.folder.mkdir(parents=True, exist_ok=True)
        write_logic(self.folder)
        (self.folder / "conv.sp").write_text(deck(self.index, self.count, self.position, header, netlist, fclk,
                                                  self.lin))
        self.thread = threading.Thread(target=self.simulate, daemon=True)
        self.thread.start()

    def simulate(self):
        try:
            if self.slot.take(self.stopped) is None or self.stopped.is_set():
                return
            with open(self.folder / "run.log", "wb") as log:
                self.process = subprocess.Popen(["ngspice", "-b", "conv.sp"], cwd=self.folder,
                                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
            self.process.wait()
        finally:
            self.slot.release()

    def wait(self):
        self.thread.join()
        if self.process is None:
            raise DataError(f"conversion {self.index} did not start")
        return self.process.returncode

    def stop(self):
        self.stopped.set()
        if self.process and self.process.poll() is None:
            self.process.kill()
        if self.thread:
            self.thread.join()

    def finish(self, logic_high, analog_high):
        check_run(self.folder, self.process.returncode)
        return outcome(self.folder, logic_high, analog_high)


# -----------------------------------------------------------------------------
# Model beside the transistors
# -----------------------------------------------------------------------------

class BlockBenches(threading.Thread):
    """The model's block benches at the corner, run beside the three conversions."""

    def __init__(self, folder):
        super().__init__(daemon=True)
        self.folder = folder
        self.result = None
        self.error = None

    def run(self):
        try:
            self.result = block_benches.measure(self.folder, os.environ, drift=False)
        except Exception as error:
            self.error = error


def model_outcomes(blocks, code, folder, positions=POSITIONS, lin=False, trima=0):
    """Model results (count, OVR, fractional count) at the positions with the trim codes that the transistors used."""
    if int(blocks["code"]) != int(code):
        raise DataError(f"the block benches applied trim code {blocks['code']}, the conversions {code}")
    charge = model.zero_charge(blocks)
    jobs = [model.Job(float(x), CYCLES, int(code), *charge, int(lin), int(trima)) for x in positions]
    return model.simulate(blocks, jobs, folder)


def agreement(transistors, models):
    """(largest count difference, largest fractional-count difference in counts of 1024).

    A LIN run has no fractional count, and gives None for the second figure.
    """
    if len(transistors) != len(models) or not transistors:
        raise DataError(f"{len(transistors)} conversions against {len(models)} model results")
    counts = max(abs(model_result.count - one.count) for one, model_result in zip(transistors, models))
    if any(one.fraction is None for one in transistors):
        return counts, None
    residues = max(abs(model_result.fraction - one.fraction) for one, model_result in zip(transistors, models))
    return counts, residues * 1024 / CYCLES


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    folder = run_folder()
    logic_high, analog_high = level("SIGNOFF_VDDD"), level("SIGNOFF_VDD")
    header, netlist = environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")
    fclk = clock_frequency()

    # The model is judged at 1 MHz only, so the 2 MHz runs skip its benches.
    benches = BlockBenches(folder) if abs(fclk - MODEL_CLOCK) < 1 else None
    lin, wanted = lin_mode(), positions()
    runs = [Conversion(folder, index, len(wanted), position, lin) for index, position in enumerate(wanted, 1)]
    try:
        if benches:
            benches.start()
        for run in runs:
            run.start(header, netlist, fclk)
        for run in runs:
            run.wait()
        if benches:
            benches.join()
    finally:
        for run in runs:
            run.stop()

    outcomes, faults = [], []
    for run in runs:
        try:
            outcomes.append(run.finish(logic_high, analog_high))
        except DataError as error:
            outcomes.append(None)
            faults.append(f"conversion {run.index} at x = {run.position}: {error}")

    report([(one.count, one.over) if one else None for one in outcomes],
           [one.expected if one else float("nan") for one in outcomes])
    if not lin:
        for index, one in enumerate(outcomes, 1):
            say(f"frac_{index}", one.fraction if one else None)

    if benches:
        try:
            if benches.error:
                raise DataError(f"block benches: {benches.error}")
            log = runs[0].folder / "run.log"
            models = model_outcomes(benches.result, logged_value(log, "trim_code"), folder / "model",
                                    wanted, lin, logged_value(log, "trima_code"))
            for index, result in enumerate(models, 1):
                say(f"model_count_{index}", result.count)
                if not lin:
                    say(f"model_frac_{index}", result.fraction)
            if None in outcomes:
                raise DataError("a conversion gave no result to compare")
            counts, residues = agreement(outcomes, models)
            say("model_diff_counts", counts)
            if not lin:
                say("model_residue_diff", residues)
        except DataError as error:
            say("model_diff_counts", None)
            if not lin:
                say("model_residue_diff", None)
            faults.append(str(error))
    if faults:
        raise DataError("; ".join(faults))


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
