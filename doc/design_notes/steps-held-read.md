# Steps on the signal path: where the held output is read

## 1 Failure

The first signal-path steps bench read 0.874 at tt against about 0.899 on
the whole converter. A later version with the sensor switched between the
two groups read 0.8977, and one with the opposite order 0.89671.

## 2 Cause

Two effects, both in the bench.

The first bench started from a 1 us supply ramp and released the integrator
reset at cycle 4. The gate rail charges its 4 pF decoupling from the bias
and reached its final 2.177 V only after about 5 us (0.62 V at 1.5 us,
2.11 V at 4.5 us), so the T switches and A1's reset switch were still
weak in the first integrations.

The held output was read in the middle of phi2, as on the whole converter.
While A1 samples x = 0.75 in phi2, CH takes about 4 pC from VREF through the
T switch, VREF sits behind 100 ohm, and A2's output, which follows VREF, has
not settled in the middle of the phase. The table below gives A2's output at tt around two integrations at
x = 0.75.

| Time in phi2 | After reset release | After x = 0.75 |
|---|---|---|
| 0.5 of the phase | 1.001326 V | 1.227324 V |
| 0.7 of the phase | 1.000920 V | 1.227008 V |
| 0.9 of the phase | 1.000907 V | 1.226994 V |

On the whole converter x stays the same for many cycles, so the two reads
around a step mostly carry the same error. On the signal path, with one
integration of each kind, a read taken while A1 samples a different x than
the read before it shifts the step by up to 0.4 mV, 0.16 % of the Cr step.
The same reads also differ by 0.09 mV between the two reads at x = 0.75,
about 1 fC, which the model's per-cycle charges cannot carry.

## 3 Fix

The bench starts from an operating point with the supplies up, in phi1 with
the reset closed, so the rail is within 1 mV of its final value after one
cycle. The ratio was the same to five digits with the first integration at
cycle 2, 3 or 4. The held output is read at 0.9 of phi2 (bench/scripts/steps.py,
HELD_SHARE), where it has settled within a few microvolts. The three
integrations are x = 0.75 with Cr off, x = 0.75 with Cr on, and x = 0 with
Cr off, so the sensor changes once, in the phi1 of the Cr step. With these
changes the ratio at tt without mismatch is 0.89896, against 0.89906 on the
whole converter with the extracted core.
