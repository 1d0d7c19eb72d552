# Steps testbench: operating point of a mismatch sample

## 1 Failure

In the clean-clone CI run of commit 1306211 the steps row gave no value for
mismatch sample 16 at tt. ngspice's operating point failed in dynamic gmin
stepping, true gmin stepping and source stepping, and the transient
operating point then stopped with a singular matrix at a gate node of the
Cr select gate in the integrator. The other 19 samples gave ratios from
0.89847 to 0.89956.

## 2 Cause

The steps testbench starts from an operating point in phi1 with the
supplies up, not from a supply ramp. That point holds several bistable
parts: the beta-multiplier core with its start-up, the delay latches of the
clock generator and the comparator's latch. With the mismatch draw of
sample 16 none of ngspice's stepping modes found a point from its cold
start.

## 3 Fix

bench/steps.sp sets nodesets on the bias core, the clock generator's delay
latches and the comparator latch, the states from which the run starts, as
the loop and block testbenches already do. `signoff sim signoff/cdc.toml
steps --corner tt --samples 20` then ran every sample to its end, with
ratios from 0.89848 to 0.89956, and the 19 samples that had run in CI gave
the same ratios to within 3·10⁻⁶. A shunt of 1 TΩ on every node (rshunt)
was tried as well and made sample 12 stop in its transient, so it was not
kept.

## Held levels after the LIN circuits

With the LIN circuits in the extracted integrator, samples 1 and 14 failed
their operating point again in every stepping mode, also with nodesets on A1,
A2 and the gate rail taken from a converged sample. Some of the earlier
nodesets (the clock generator's delay latches and the comparator's outputs)
also stood opposite to the levels that a converged sample reaches in phi1.
The steps testbench now holds those nodes with `.ic` at the converged levels
while the operating point is found, without uic, and releases them at time
zero, two cycles before the first integration. `signoff sim signoff/cdc.toml
steps --corner tt --samples 20` then ran all 20 samples, 0.89910 to 0.89987.
Starting from uic with the same levels instead gave ratios of 0.78 to 0.93,
because the rest of the circuit had not settled by the first integration.
