# Top level: simulation time

## Failure

One 64-cycle conversion of the whole converter costs about 16 minutes of one
core at tt (`make conversion`: 982 s of CPU, 87,211 time points and 291,160
Newton iterations for 74 us), against the 3 core-minutes that the plan's CI
budget assumes. The first circuit took 11 to 13 minutes with a 20 ns maximum
step.

## Cause

Each clock edge starts a cascade of transitions (level shifter, clock
generator, switch drivers, comparator, bridges). At tt about 330 time points
fall in the 40 ns after a falling CLK edge and 300 after a rising one, and
the 5 ns maximum step puts about 100 more into each quiet half cycle. A
Newton iteration costs about 3.4 ms, almost all of it in the evaluation of
the PSP103 devices through OSDI, which ngspice can neither bypass nor predict.

ngspice reports "Reducing trtol to 1 for xspice 'A' devices", so the d_cosim
instance makes the truncation error limit seven times tighter than the
default for the whole circuit. With `set xtrtol=7` the edges cost about 125
points each and a conversion would take about 6 minutes, but every run with a
truncation tolerance above 1 stopped within a few microseconds (design note
"Top level: timestep too small after a failed Newton step").

## Fix

The options stay method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 with
trtol 1. The following was done to the benches.

| Change | Saving |
|---|---|
| COUNT, DONE and OVR driven by the bridge, without output cells or loads (48 transistors) | about 15 % of each Newton iteration |
| conversions 68 cycles apart instead of 72, end 66 cycles after the last START | 10 us of the 220 us of conv64 |
| each bench runs only its own conversions: conv64 three, supply one, overrange two, conversion one | |
| trim bits tie their bottom plates statically (earlier) | 48 devices and 18 gates off every edge |

The 5 ns maximum step costs about a fifth more accepted time points than
20 ns at trtol 1 (860 against 730 a microsecond), and is kept because it carried the ff_cold conversion at 2 MHz and
the over-range conversion at tt to their ends, where the first circuit
stopped. The cost stays about five times the budget, so the CI budget of the
plan cannot be held with the benches it lists. Lowering it needs either fewer
clock edges to simulate (fewer or shorter benches on the CI list) or a
simulator that can recover from a failed Newton step, after which trtol 7
would halve the cost.
