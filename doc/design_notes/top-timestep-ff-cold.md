# Top level: timestep too small at ff_cold

## Failure

In the clean-clone CI run of commit 416e7f4, conv64 at ff_cold stopped at
173.5 us with "Timestep too small ... trouble with node vdda", and the 2 MHz
run at ff_cold stopped at 18.25 us with the cause unrecorded. Both were in
the middle of a conversion, long after the supply ramp. An earlier run of
the tt conversion bench with trapezoidal integration also stopped this way
at 27 us, which is why gear integration is used.

## Cause

Not found yet. Both runs are at ff_cold, where the edges of the clock
generator and the level shifters are fastest, and VDDA carries the summed
edge currents of every block through the bench's 0.5 ohm source and 1 nF of
board decoupling.

## Fix

Not made yet. count64 stays on the pending list, which covers the failed
ff_cold run, and the 2 MHz row is a stretch row that gates nothing. The next
steps are to find the device that limits the step (ngspice's step debug on
the saved deck) and to give VDDA a more realistic package network.
