# Injection run started with a charged T node

## 1 Failure

The first injection transient of the T switches showed the integrator output 0.77 V above VREF after the first φ1, and the per-cycle charge read 5.3 fC instead of the 3.1 fC found once the start was clean.

## 2 Cause

T and the summing node S are joined only through switches and capacitors, so at the operating point they floated. T settled at 0.30 V, and the first φ1 moved about 7 pC into Ci. The large output then added a finite-gain leak of A2 to every later cycle.

## 3 Fix

Each switched node (T, S and the A1 inverting inputs) is tied to VREF or across its feedback capacitor by 1 Gohm. Over the 6 us run this moves less than 1 aC a cycle, and the integrator output stays within 2 mV of VREF.
