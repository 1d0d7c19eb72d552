# Block figures: operating point of A2 as a follower

## 1 Failure

The follower decks of bench/scripts/blocks.py take A2's offset as OUT − VREF at
the operating point of the integrator in phi2 with its reset closed. At ff_cold
(3.6 V, −40 C) the first operating point of mismatch sample 5, and after a
first fix that of sample 3, failed dynamic gmin stepping, true gmin stepping
and source stepping, and ngspice replaced it by a transient operating point.
Raising the iteration limit (itl1 = 1000) instead gave a point that met the
tolerances of reltol 1e-3 and vntol 10 uV but was wrong: 729 uA from VDDA in
place of 154 uA, the comparator's output at 3.17 V, S 85 uV away from CIO
across the closed reset switch, and an offset of −0.679 mV in place of
−0.796 mV.

## 2 Cause

The comparator's output latch holds its state with the strobe low, so the
operating point has two stable solutions and an unstable one between them,
and A2's loop closes through the reset switch with no start for S. Newton
from zero volts did not reach a solution on its own, and the loose
tolerances accepted a point far from one.

## 3 Fix

The follower decks set the latch (`.nodeset v(xcmp.q)={vdd} v(xcmp.qb)=0`),
start A2's loop nodes (OUT, CIO, T and S) at 1 V, and run at reltol 1e-6 and
vntol 1e-8. Every seed then converged by gmin stepping at ff_cold, with
offsets within 14 nV of the transient operating point where both exist, and
all four corners ran without a transient operating point. A deck whose log
still shows one fails the run.
