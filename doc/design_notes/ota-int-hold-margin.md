# Hold-phase margin of A2 with a wider input pair

## 1 Failure

Widening the A2 input pair from 100 to 200 um (to raise the integration crossover from 3.0 to 3.9 MHz at ss_cold) left the hold and φ2 reset loops with 63.6 and 62.2 deg of phase margin at ff_cold, with the 2 pF fixed load.

## 2 Cause

In hold the feedback factor is near 1 and the output carries only the fixed load and the comparator input. The crossover then rose to 28 MHz at ff_cold, where the folding-node and mirror poles of the cascode stage cost about 25 deg.

## 3 Fix

The fixed load XCL is 3 pF. The hold crossover at ff_cold is now 20.8 MHz with 71.0 deg, the φ2 reset has 69.5 deg, and integration still crosses at 3.3 MHz at ss_cold. Figures from `signoff sim signoff/cdc.toml loop_int --corner ff_cold` and `--corner ss_cold`.
