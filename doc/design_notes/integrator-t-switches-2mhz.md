# T switches at 2 MHz

## 1 Failure

With the class-AB A1 slewing in about 90 ns, the stretch testbench at
ss_cold and 2 MHz still read an A1 charge error of −27 to −70 fC a phase,
and −65 fC of mean net error a cycle, against about 16 fC that the 64-cycle
count allows. In phi2 of cycle 6 T rose to 167 mV above VREF while A1
slewed and then fell back with a time constant of about 30 ns, to 2.6 mV at
the end of the phase. A1's output followed T, so the charge on CH was short
by CH times that residue.

## 2 Cause

The phi2 T switch XMTV (5 µm, 0.45 µm) passes the whole of A1's slewing
current into VREF. With RAIL at 2.148 V its on-resistance at T = VREF is
1.9 kΩ at ss_cold and 2.8 kΩ at ss_hot (a DC sweep of one 5 µm device at
each corner, gate at the rail level), and with about 11 pF on T the time
constant is 20 to 30 ns. The phi1 switch XMTS is the same size and sits in
A2's loop in phi1.

## 3 Fix

XMTV and XMTS were made 10 µm wide and their dummies 5 µm, which halves the
resistance. In a stretch run at ss_cold and 2 MHz with the widened switches
edited into the extracted integrator (the same circuit otherwise), the A1
charge error fell to −6 to −31 fC a phase and the mean net error to −27 fC
a cycle, and at tt to −2 fC and −12 fC. The injected charge of the
switches doubles with their width. It is measured at every corner by the
model's block benches, and the zero drift row holds its change.
