# CI budget, attempt 1: larger truncation tolerance

## Change

`set xtrtol=2`, `4` and `7` in the [spice] init lines, so that the converter
benches take a larger truncation error than the trtol of 1 that ngspice
applies under XSPICE devices. The other options stayed method=gear
reltol=1e-3 vntol=1e-5 abstol=1e-10 with a 20 ns maximum step.

## Run

The first 24 us of the conversion bench at tt, with the first circuit
(commit 416e7f4), run with `signoff sim signoff/cdc.toml conv64 --corner tt`
on a scratch copy. The figures are those recorded in the notes on the
simulation time and on the timestep stops.

## Result

xtrtol=2 saved 11 % of the CPU time. xtrtol=4 stopped with a timestep too
small at 1.02 us and xtrtol=7 at 7.0 us, both on node vdda.

## Best figure

One 64-cycle conversion at 11 to 13 core-minutes at tt, against the 3
core-minutes of the plan's CI budget.
