# Integrator: sensor charge not settled at the end of phi1

## Failure

The steps bench at tt without mismatch gave a ratio of 0.8946 against the
specification's window of 0.8955 to 0.9045 (`signoff sim signoff/cdc.toml
steps --corner tt --samples 0`). The Cr step was 249.80 mV against 250.0 mV,
but the sensor step from x = 0 to x = 0.75 was 223.5 mV against 225.0 mV.

## Cause

A run of the same deck that saved the inner nodes showed that T was still
1.35 mV below VREF, and S 0.8 mV below it, when the phi1 T switch opened. At
the start of phi1 the A1 reset and the EXC step drive OUT1 up to 2.34 V
before it falls back to VREF, and CH couples that swing onto T and S. A2
slews and then settles through the T switch, whose on resistance is 2 to
3.3 kohm at the gate rail's overdrive, so about 14 fC of the cycle's charge
is still on T. The deficit grows with the charge moved in the cycle, so it
acts as a gain error on C(x) that the Cr step does not share.

## Fix

Not yet made. The candidates are a wider T switch pair (5 um with 2.5 um
dummies halves the time constant of T, at twice the injected charge), more
A2 current within the 350 uA supply limit, and closing the A1 reset before
EXC returns to VREF so that OUT1 does not overshoot. A first try with the
wider switches stopped during the supply ramp with a timestep too small, so
the bench supplies now carry 1 nF of board decoupling. The row stays on the
pending list until one of these is made and measured.
