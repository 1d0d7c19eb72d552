# Step ratio: mismatch spread three times the capacitor term

## 1 Failure

The 20 fixed-seed samples of the steps bench at tt spread from 0.8916 to
0.8970 (clean-clone run of commit 416e7f4), about 0.3 % each way, while the
budget's capacitor term for the ratio (CH/Cf and Cr) is 0.035 % for one
sigma.

## 2 Cause

The spread came from the phi1 settling residue, not from the capacitors. In
the first circuit the residue at x = 0.75 was 15 fC, about 0.6 % of the
sensor step, and its time constant contains Ron CT of the T switches. The T
switch gates are driven from the gate rail, whose replica is a stack of
three 0.3 um wide devices. Their mismatch moves the rail by about 20 mV, and
the switches run at only a few hundred millivolts of overdrive, so Ron moves
by about 7 %. A2's input pair adds 3 % on gm. Each shifts the residue, and so
the ratio.

The budget's phi1 model separates the terms when it runs on operating points
drawn with the kit's mismatch models (`python3 sizing/budget.py --mismatch 8`,
seeds 1 to 8 at tt, capacitors nominal). The first circuit's row below was
made the same way on a copy of the netlists of commit cc1395a. The table
lists the spread of the rail, of Ron, of A2's gm and of the ratio error that
the model computes from them.

| Circuit | Rail (V) | Ron (kohm) | A2 gm (uS) | Ratio error range |
|---|---|---|---|---|
| first circuit | 2.176 to 2.214 | 2.47 to 2.83 | 369 to 392 | 0.32 % |
| this circuit | 2.176 to 2.214 | 1.38 to 1.59 | 553 to 586 | 0.033 % |

The phi1_residue testbench with the kit's mismatch models agrees. The first
circuit gave ratios of 0.8942 to 0.8961 over three seeds. With this circuit
five seeds gave 0.89914 to 0.89988, and four seeds with mismatch on the
capacitors alone gave 0.89954 to 0.90004.

## 3 Fix

The residue itself is cut (doc/design_notes/integrator-phi1-settling.md), so
the gate rail and A2 no longer reach the ratio. No size changes for this
failure alone, and the budget's capacitor term stands. The 20 samples of the
steps bench now lie between 0.89876 and 0.89991 with a sigma of 0.00034,
which matches the capacitor term (`signoff sim signoff/cdc.toml steps --corner
tt --samples 20 -j 2`).
