# Model: capacitance on T without Calpha

## 1 Symptom

The first model bench run on the integrator with TB and Cα (`signoff sim
signoff/cdc.toml model --corner tt`, extracted integrator, merge commit
dbfb5bd) gave C_T = 10.39 pF, the same value as before Cα was added, and
zero_drift_counts 2.138 against the row's limit of 2.

## 2 Cause

The block bench summed CH, Cc with its selected trim units, Cr and Ch for
C_T. Cα's 2 units and all 63 units of its trim array have their top plates
on T whatever TRIMA is, so each takes A2's offset charge every cycle. The
sum left out 1.47 pF, so the offset term C_T Vos2 of every seed and A2's
leak were 12 % low.

## 3 Fix

C_T now counts Cα and every unit of its trim array. On the same block
figures the tt model gives zero_drift_counts 2.301 in place of 2.138 and
pressure_error_pct 0.200 in place of 0.165. The worst device there was
mismatch seed 2, whose A2 offset ran from −1.40 to −1.71 mV over supply
and temperature. Once the integrator's trim inverters gave way to static
shifters (commit f8da169), the seed draws of A2 changed again and the drift
row was met at every corner, 1.40 to 1.78 counts with Cα in C_T.

The unselected units of the Cc trim are on T as well and are still left out
of C_T, to keep the linear mode's figures comparable with earlier runs.
They are 0.29 pF at code 35 and move zero_drift_counts at tt by 0.03.
