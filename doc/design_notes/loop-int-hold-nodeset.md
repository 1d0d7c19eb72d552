# Loop bench: hold operating point lost at ff_cold

## 1 Failure

With the resized A2 in the drawn integrator, `signoff sim signoff/cdc.toml
loop_int --corner ff_cold` and the pm_int_drawn row of `signoff run
signoff/integrator.toml` stopped with "Transient op failed, timestep too
small". The integration case solved, but the hold and phi2 reset cases did
not. Dynamic gmin stepping, true gmin stepping and source stepping all
failed before the transient operating point. The other three corners solved.

## 2 Cause

In hold the summing node S reaches DC only through the reset switch in
subthreshold (gate at VREF + 0.8 V), which is weakest at −40 C. Newton then
starts each of these operating points from nothing and must find S through
that path alone. The point is marginal rather than absent, because the
previous A2 sizes had the same trouble once the source and drain areas of
the schematic were rounded differently. Raising the reset gate to VREF +
1.0 V did not help.

## 3 Fix

bench/loop_int.sp seeds S at 1.0 V (VREF) with a .nodeset. The hint only
starts the iteration, and every case that solved before gives the same
figures with it. At ff_cold the drawn core now solves all four cases, with
a least phase margin of 65.3 deg in the phi2 reset loop.
