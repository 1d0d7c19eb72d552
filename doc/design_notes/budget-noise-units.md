# Integrated .noise output read as V² when it is V rms

## 1 Failure

The first .noise run of the T node (φ2 switch, 2.5/0.45 um, into 10.6 pF of cap_cmim) printed onoise_total = 2.2e-5, against kT/C = 3.9e-10 V² at 27 C. A plain 2 kohm and 10.6 pF network printed 1.98e-5 in the same way.

## 2 Cause

ngspice reports the integrated noise as an rms value unless `set sqrnoise` is given, and 1.98e-5 V is the square root of kT/C. Integrating to 100 GHz also added 9e-11 V² from the 55 mohm series resistor inside cap_cmim. In addition, the per-device total that ngspice prints for a PSP instance (onoise_total_n.xmt2.nsg13_hv_nmos) was larger than the circuit total and cannot be used.

## 3 Fix

sizing/budget.py sets sqrnoise, integrates from 1 Hz to 1 GHz (over 100 times the 6.5 MHz pole of the switch and capacitor), and checks that the channel thermal noise of the switch (component idid) is positive and carries most of the total. `python3 sizing/budget.py` then gives 19.9 uV rms at T, 211 aC rms against 210 aC rms for kT/C.
