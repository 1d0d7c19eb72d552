# Integrator layout: finger width off the 10 nm grid

## Failure

A trial of the floorplan with a 1.5 times wider input pair (300 um in 28
fingers) stopped on the script's check that a finger is a whole number of
10 nm steps.

## Cause

300 um over 28 fingers is 10.714 um a finger. A finger off the 10 nm grid
cannot be drawn at its exact width, and the kit's PCell draws narrow ones of
that kind without contacts, so the script refuses any. The same
holds for the schematic's 200 um in 21 fingers (9.524 um), which is drawn as
20 fingers of 10 um in four units of five.

## Fix

The size table takes a finger count that divides the width into 10 nm steps
and divides by the number of units (300 um in 24 fingers, four units of six,
drew and passed DRC). LVS compares total width and length after parallel
fingers merge, so the schematic's 21 fingers still match the 20 drawn.
