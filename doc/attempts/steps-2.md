# steps, attempt 2: faster A2 and T switches

## Change

A2's tail current was raised from 50 to 75 uA (input pair 300 um, folding
sinks 55 um) and the two T switches were widened from 2.5 to 5 um with
2.5 um dummies. The time constant of the charge left on T at the end of phi1
is the sum of A2's integrating loop and Ron CT, and the change lowers it
from about 72 to 42 ns at tt (doc/design_notes/integrator-phi1-settling.md,
section 2). The steps testbench now starts the sensor step 10 cycles after
START and stops 6 cycles later, in place of 22 and 11.

## Runs

| Command | Result |
|---|---|
| `signoff sim signoff/cdc.toml steps --corner tt --samples 0` | ratio 0.89927 |
| `signoff sim signoff/cdc.toml steps --corner tt --samples 20 -j 2` | 0.89876 to 0.89991, sigma 0.00034 |
| phi1_residue at tt, ss_hot, ss_cold, ff_cold | residue at x = 0.75 of 0.85, 6.04, 7.31 and 0.06 fC |

## Result

The row is met. Without mismatch the ratio moved from 0.8946 to 0.89927, and
the 20 fixed-seed samples lie between 0.89876 (sample 15) and 0.89991, with a
sigma of 0.00034. The least margin is 0.0033 to the lower limit of 0.8955.
The spread fell from 0.0054 to 0.0011 with the residue, which is the subject
of doc/design_notes/steps-mismatch-spread.md. The half-step ratio of the
samples is 0.49948 to 0.50041.

## Best figure

0.89876 (worst of 20 samples at tt), against 0.8955 to 0.9045.
