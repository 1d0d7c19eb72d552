# steps, attempt 1: wider T switches

## Change

The two T switches of the integrator were widened from 2.5 um to 5 um, with
their dummies from 1.25 um to 2.5 um, to halve the time constant of T
through the phi1 switch (doc/design_notes/integrator-phi1-settling.md).

## Run

`signoff sim signoff/cdc.toml steps --corner tt --samples 0` in a scratch
copy of the project, with the supplies of the converter benches as they were
then (no board decoupling).

## Result

The run stopped at 0.38 us, during the supply ramp, with "Timestep too small
... trouble with node vdda". No ratio was measured. The bench supplies now
carry 1 nF of board decoupling, and the change was not kept.

## Best figure so far

Without mismatch at tt the ratio is 0.8946. The 20 mismatch samples of the
clean-clone CI run of commit 416e7f4 range from 0.8927 to 0.8967, against the
window of 0.8955 to 0.9045.
