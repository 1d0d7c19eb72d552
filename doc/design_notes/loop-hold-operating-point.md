# Loop benches: no operating point in hold

## Failure

The loop benches were rebuilt so that A1 and A2 are reached only through the
sample/hold and integrator cells, with the loop broken at the CFO and CIO
pins. `signoff sim signoff/cdc.toml loop_int --corner tt` then stopped with
"Transient op failed, timestep too small" in the hold configuration, and
loop_sh stopped the same way in both transfer configurations. A first fix
with the reset gate at VREF + 0.4 V gave a hold margin, but the solution came
from ngspice's transient operating point and left 0.19 V across a 1 GH
inductor, so it was not a DC solution.

## Cause

In phi2 the summing node S touches only Ci, the A2 input gate and the open
reset and T switches. Its DC level is set by femtoampere leakage, and Newton
cannot solve a node of about 1e15 ohm. The old benches tied OUT to S through
1 GH, which the new cell boundary no longer allows because S is internal.

## Fix

In the phi2 configurations the reset gate (the RST pin) is held at VREF +
0.8 V, so the reset switch conducts in subthreshold and closes A2's DC loop
through a resistance of well over 100 kohm. Across the 9.6 pF of Ci that puts
a pole more than a decade below the 13 to 17 MHz crossover. The operating
point then converges from scratch (checked at 1.6, 1.8 and 2.0 V on the gate,
all giving S = OUT = 1.0003 V at tt). The integration configuration takes S's
DC level from CIO to T through a switched 1 GH path, and the transfer
configurations take SNS's level from CFO through 1 GH with the transfer step
(0.417 V at x = 0, 0.867 V at x = 0.75) in series. Each configuration is set
by `alter` on one copy of the signal path, and the phi2 operating points are
solved after the phi1 one.
