# phi1_residue testbench: timestep too small on the supply ramp

## 1 Failure

With the converter benches' tolerances (gear, reltol=1e-3) the phi1_residue
testbench stopped at 0.595 us at tt with "Timestep too small ... trouble with
node vdda", while VDDA ramped through 1.95 V. With reltol=1e-4 it runs at all
four corners without mismatch, but one mismatch sample of the first circuit
(seed 4, tt) stopped in the same way at 0.295 us.

## 2 Cause

Not found. At the stop the clock generator changes state for the first time
(its cross-coupled pair resolves and P2 rises into the switch gates) while the
bias and the gate rail are still starting. Removing any one of the
sample-and-hold, the comparator, the clock generator or the clock level
shifter from the testbench lets the run pass, and removing the gate rail makes
it stop earlier, so no single block is the cause. rshunt=1e12 and gmin=1e-11
did not help, and trapezoidal integration moved the stop to 8.5 us.

## 3 Fix

None in the circuit. The testbench runs at reltol=1e-4, which its millivolt
differences need anyway. A stop is an error in the log, and every figure of
the run is then missing.
