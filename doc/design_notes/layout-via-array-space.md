# Integrator layout: Via4 arrays too dense

## Failure

DRC reported 153 V4.b1 violations at the via stacks below the capacitor
arrays.

## Cause

The stacks filled a 1.6 um square with 4 by 4 vias at the minimum space of
0.22 um. An array of more than three rows and three columns needs the wider
space of rule V4.b1 (and V1.b1 to V3.b1 for the lower vias).

## Fix

Stacks space their vias at 0.29 um, which leaves 3 by 3 vias in the same
square.
