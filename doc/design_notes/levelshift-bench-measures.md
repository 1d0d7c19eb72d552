# Level shifters: measures inside a control block

## 1 Symptom

The first levelshift_tb printed no figure, and signoff reported that the measure found nothing.

## 2 Cause

The measures were written in a `.control` block with thresholds such as `val={vdd/2}`. A control block cannot see the deck's parameters, so ngspice rejected the expression and the measure failed.

## 3 Fix

Every block bench now uses `.tran` and `.meas` lines in the netlist, where the corner parameters vdd and vddd are known. Derived figures are `.meas ... param=` lines, and each one rests on measures that must find their event, so a missing edge fails the run.
