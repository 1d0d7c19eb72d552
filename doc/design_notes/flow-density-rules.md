# Flow: KLayout deck markers on the routed block

## 1 Failure

The first `make drc` of the routed cdc_ctrl reported 15 markers, one for each
of AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k,
TM1.c/d and TM2.c/d. The detailed router and the antenna check reported none.

## 2 Cause

Every one of these is a whole-chip density or coverage rule of the kit's
deck, evaluated over the block's own outline. A die of 147 µm square that
holds 5,300 µm² of cells cannot reach 35 % Activ or Metal1 density, and the
stock flow fills no Activ or GatPoly at all.

## 3 Fix

The flow bench reads the deck's report database and counts every marker
outside these rules as a violation. The density markers are printed apart
(`density_markers`), because the fill of the finished tile meets them. A
trial run with the decap cells in FILL_CELLS left 13 such markers and no
other, so the decaps were not the cause, and they stay out of the fill so
that it adds no device.
