# CI budget, attempt 4: fewer devices, shorter benches and every run at once

## Change

The converter benches simulate the integrator from a netlist in which each
device's parallel fingers are merged into one instance (88 MOS against 165
in Magic's netlist). steps runs on the signal path alone with no logic,
supply averages ten cycles, conv64 runs its three conversions and the
model's block benches side by side, and `.ci/run` starts every run of
signoff/cdc.toml at once (`-j 64`) with conv64 at nice 10, beside
signoff/integrator.toml in the background. Every bench keeps trtol 1 and the
5 ns step bound.

## Run

`bash .ci/run` in a fresh clone of commit 0d0a33b beside a read-only copy
of shared/, with an empty HOME and CI=true.

## Result

CI took 2844 s of wall time and 369 core-minutes, with signoff/cdc.toml at
SIGNOFF OPEN (only the logic bench, the flow, the logic fault and the
datasheet open) and signoff/integrator.toml at SIGNOFF PASS. One steps
sample costs about 35 s of CPU against 467 s on the whole circuit.

## Best figure

2844 s on 8 cores, inside the plan's 60 minutes. The specification's aim of
30 minutes is not met, and a machine with two cores would need about three
hours. A conversion still costs 10 to 13 core-minutes, set by trtol 1.
