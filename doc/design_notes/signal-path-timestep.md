# Signal path: truncation tolerance and solver

## 1 Failure

The signal-path deck (bias, gate rail, clock generator, sample/hold,
extracted integrator and comparator, no logic and no XSPICE device) runs at
ngspice's default truncation tolerance of 7, because no d_cosim instance
lowers it. With the steps bench on that deck (`signoff sim signoff/cdc.toml
steps --corner C --samples 0`, tmax 5 ns) three of the four corners stopped
with "Timestep too small ... trouble with node vdda".

| Corner | Result at trtol 7 |
|---|---|
| tt | stops at 3.018 us, 18 ns after CLK falls |
| ss_hot | runs to its end (5.6 us) |
| ss_cold | stops at 3.021 us, 21 ns after CLK falls |
| ff_cold | stops at 3.505 us, 5 ns after CLK rises |

The first version of the deck, started from a supply ramp, stopped at tt at
1.506 us on the first clock edge in the same way.

## 2 Cause

Each stop was traced by writing every node of the run up to the stop and
ranking the nodes by their rate of change over the last accepted step. In
every case the fastest node was the clock generator's phase-2 delay node
SLOW2 (long-channel inverter into 72 fF), with the B2 inverter that it
drives just starting its edge. The accepted steps had grown to 0.7 to 1.5 ns
across the slow ramp of SLOW2, and the next step crossed the onset of B2's
edge. After the stop every MOS terminal voltage read NaN. This is the failed
Newton attempt of the design note "Top level: timestep too small after a
failed Newton step", met here at the B2 inverter, which that note also lists.
No block is at fault and the bench has no source at that node to mend.

## 3 Fix

The signal-path deck keeps trtol 1, the value that the converter benches run
at, with the 5 ns step bound. Every corner then ran to its end. KLU replaced
Sparse at the same time, because at ss_cold Sparse spent 121 s of a 169 s
run factoring the matrix (6 s at tt), for the same 4,685 accepted points and
the same ratio to five digits (0.81529 with KLU, 0.8153 with Sparse).

| Corner | steps ratio, no mismatch | CPU (signoff sim, user) |
|---|---|---|
| tt | 0.89896 | 36 s |
| ss_hot | 0.81612 | 31 s |
| ss_cold | 0.81529 | 32 s |
| ff_cold | 0.99809 | 34 s |

The ratios at ss and ff differ from 0.90 because the limit holds at typical
only and Cr follows the kit's capacitor corner (wcs 1.1, bcs 0.9 of its area
value).
