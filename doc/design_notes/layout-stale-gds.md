# Integrator layout: planted fault not caught

## Failure

The first run of the faults check reported that no LVS item went from pass
to fail, and LVS itself failed on sizes that the script does not hold
(XMI1 at 300 um).

## Cause

`build/gds/integrator.gds` had been written by a copy of the script with
scaled sizes, to check that the floorplan holds a wider switch and input
pair. The `layout` target depended on the script alone, so the GDS was newer
than the script and make kept it, both for the clean run and in the
fault's copy of the project.

## Fix

The `layout` target draws the GDS afresh on every call, which takes a few
seconds. With the GDS from the script itself LVS matches and the fault is
caught (`signoff run signoff/integrator.toml --only drc,lvs,faults`).
