# steps, attempt 3: array unit sized for the drawn plate capacitance

## Change

With the integrator drawn and extracted, each 400 fF unit carries extra
capacitance between its plates (design note on the extracted MIM coupling),
so Cr read about 0.6 % high and the ratio fell by as much. The side of every
array unit (Ci, Cc, Cr, Ch) went from 16.28 to 16.24 um in integrator.sp and
in the layout script, so that a unit with its drawn plate capacitance is
again 400 fF. The converter benches count that capacitance in Cr, Cc and the
trim units when they compute the expected count and the trim code.

## Run

`signoff sim signoff/cdc.toml steps --corner tt --samples 0` with the drawn
core extracted, before and after the change (16.28 um units at commit
da9d987's parent, 16.24 um units at da9d987).

## Result

| Units | Ratio, extracted core, tt, no mismatch |
|---|---|
| 16.28 um | 0.89349 |
| 16.24 um | 0.89906 |

The schematic gave 0.89927 with 16.28 um units (attempt 2), so the extracted
core now sits within 0.0002 of it. The 20 mismatch samples are judged in CI.

## Best figure

0.89906 without mismatch on the extracted core, against 0.8955 to 0.9045.

## CI run

In the clean-clone CI run of commit a0515c8, 19 of the 20 samples lay from
0.89839 to 0.89969 on the extracted core. Sample 4 stopped with "Timestep too
small" at 15.5 us (the failed Newton attempt of the design note "Top level:
timestep too small after a failed Newton step") and gave no value, so the row
is pending on that run and not on its figure.
