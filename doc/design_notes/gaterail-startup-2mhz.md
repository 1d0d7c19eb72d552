# Gate rail still rising when a 2 MHz conversion starts

## 1 Failure

With the class-AB A1 the stretch testbench at ss_cold and 2 MHz still read
A1 charge errors of −1.3 pC in cycle 1, falling to about −30 fC by cycle 6,
while the same circuit at 1 MHz read 2 fC in every cycle. Before the start
of the conversion, in the integrator's reset cycles, OUT1 ended phi1 176 mV
above VREF and T ended phi2 48 to 147 mV above it, with no current flowing.

## 2 Cause

RAIL, the gate high level of the T and reset switches, was still rising.
gaterail charges its 4 pF decoupling from half of its bias current, 1.85 µA
at ss_cold, so RAIL climbs at about 0.3 V/µs and reaches its final 2.148 V
about 8.5 µs after the supply ramp (the same run, RAIL saved). The benches
started a conversion `first` cycles after the reset, with first =
ceil(trst/tclk) + 3, which is 8 µs after power-up at 1 MHz but 6.5 µs at
2 MHz. RAIL was then at 1.90 V, and the switches with about half their
overdrive could not settle T or close A1's reset loop within a 250 ns phase.

## 3 Fix

The benches start a conversion 3 µs after the reset at either clock (first
= ceil(trst/tclk) + ceil(3 µs/tclk)), which keeps the 1 MHz timing exactly
and moves the 2 MHz start from 6.5 to 8 µs. The datasheet states the time
from power-up to the first START. A faster gate rail (more charging current
with a wider replica stack) was not tried, because it costs supply current
in every state for a case that only arises right after power-up.
