# Top level: timestep too small at ff_cold

## Failure

In the clean-clone CI run of commit 416e7f4, conv64 at ff_cold stopped at
173.5 us with "Timestep too small ... trouble with node vdda", and the 2 MHz
run at ff_cold stopped at 18.25 us with the cause unrecorded. Both were in
the middle of a conversion, long after the supply ramp.

## Cause

A Newton attempt that ran away across the onset of a fast edge, from which
ngspice cannot recover with OSDI devices. The design note "Top level:
timestep too small after a failed Newton step" gives the evidence. ff_cold
has the fastest edges and the shortest regeneration times, so the same step
is more often too long there.

## Fix

The converter benches hold the time step to 5 ns and keep trtol 1. conv64 at
ff_cold then ran to its end (counts 0, 22 and 64 with OVR, the last against
64.39 expected), and so did one conversion at ff_cold and 2 MHz (count 20
against 21.77 expected, an error of 1.77 counts on the stretch row
count64_2mhz).
