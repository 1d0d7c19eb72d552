# CI budget, attempt 2: trtol 7 with a bounded step

## Change

xtrtol=7 and 3 with maximum steps of 20, 5 and 2 ns, with the Sparse and the
KLU solvers, and with reltol=1e-4 or chgtol=1e-16, on the benches of commit
799e53d (design note "Top level: timestep too small after a failed Newton
step").

## Run

Short windows of the converter benches that stop within 20 s of CPU: x = 0.5
for 12 us at tt, the over-range conversion (x = 0.85) for 8 us at tt, and one
conversion at ff_cold and 2 MHz for 6 us.

## Result

Every setting with a truncation tolerance above 1 stopped in at least one
window, except reltol=1e-4 and chgtol=1e-16, which ran as slowly as trtol 1
(10.5 s of CPU a microsecond). The stops are failed Newton attempts on the
PSP103 devices, which have no voltage limiting under OSDI and are retried
from the runaway iterate. With trtol 7 an edge costs about 125 time points
in place of 330, which would bring a conversion to about 6 core-minutes.

## Best figure

No setting both ran every window and cost less than trtol 1.
