# Integrator layout: extra plate-to-plate capacitance in the extraction

## 1 Finding

The extracted integrator carries wiring capacitance between the two plates of
every MIM group, in parallel with the cap_cmim devices. With the unit array
as drawn, `signoff extract signoff/integrator.toml` gave the following plate-
to-plate totals.

| Plates    | Units      | Extracted | Per unit | Share of the group |
|-----------|------------|-----------|----------|--------------------|
| T to CRB  | 6 of 400 fF | 15.0 fF  | 2.5 fF   | 0.63 %             |
| T to CCB  | 4 of 400 fF | 12.0 fF  | 3.0 fF   | 0.75 %             |
| T to CHB  | 3 of 400 fF | 5.7 fF   | 1.9 fF   | 0.48 %             |
| S to CIO  | 24 of 400 fF | 59.3 fF | 2.5 fF   | 0.62 %             |
| T to TB5  | 32 of 10 fF | 19.2 fF  | 0.6 fF   | 6 %                |

## 2 Cause

A lone 16.28 um cap_cmim PCell, extracted the same way, gives 1.35 fF between
its plates besides the device, from the TopMetal1 plate's edge to the Metal5
rim that the PCell draws 0.6 um beyond the MIM. The kit's model already holds
a perimeter term of 0.04 fF/um (2.6 fF a unit), so about half of the
extracted figure is probably counted twice. The rest comes from the straps
and from the plates of neighbouring units.

## 3 Consequence

Cr, Cc and Ci rise by nearly the same fraction, so the Cr to Ci ratio (the
integrator step) moves by less than 0.02 %. The count, however, is a ratio to
the off-chip sensor: a Cr that reads 0.63 % high lowers the 64-cycle count at
x = 0.75 by about 0.36, and 12 fF more on Cc shifts the zero by about 0.3 of
a count unless the trim code is taken from the extracted Cc. A bench that
computes its expected count and trim code from the kit's nominal values will
see both as errors once the core is simulated extracted.

## 4 Fix

Every array unit is drawn at 16.24 um in place of 16.28 um. Re-extracted,
the plate-to-plate capacitance is 1.98 fF a Cr unit, 2.47 fF a Cc unit,
1.90 fF a Ci unit and 0.58 to 0.60 fF a trim unit (`signoff extract
signoff/integrator.toml`, commit da9d987), so a unit with its drawn plate
capacitance is 400.2 fF, as the 16.28 um unit was on the schematic. The
converter benches add 2.0 fF to each Cr unit, 2.5 fF to each Cc unit and
0.6 fF to each trim unit when they compute the expected count and the trim
code. The extracted steps ratio at tt moved from 0.89349 to 0.89906.

The layout with Cα (commit 9e0e74b) put Cα's top-plate straps over Cr's
plates where inner dummies tied to VSS had been. Its extraction gives 2.1 fF
a Cr unit, 2.6 fF a Cc unit, 2.0 fF a Ci unit, 1.7 fF a Cα unit and 0.6 fF a
trim unit, and bench/common/values.sp holds these figures.
