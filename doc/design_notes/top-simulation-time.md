# Top level: simulation time

## Failure

The first whole-converter runs took about 23 s of CPU for each microsecond of
simulated time (method=gear, reltol=1e-4), so one 64-cycle conversion would
have taken about 25 minutes. With trapezoidal integration and reltol=1e-3 the
tt conversion bench then stopped at 27 us with "Timestep too small".

## Cause

Each clock edge starts a cascade of digital transitions (level shifter,
clock generator, switch drivers, comparator, bridges) that cost about 300 time
points. ngspice reports "Reducing trtol to 1 for xspice 'A' devices", so the
d_cosim instance makes the truncation error limit seven times tighter than
the default for the whole circuit. With the control logic replaced by fixed
sources, a 3 us window needed 493 time points instead of 1530.

## Fix

The [spice] options are method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10. Gear
is kept because the trapezoidal rule stopped with a timestep too small. The
trim bits no longer gate their bottom-plate switches every cycle: a set bit
ties its bottom plates to Cc's and a cleared bit holds them at VSS, which
removes 48 devices and 18 switching gates from every clock edge.
