# Model: zero count of 0 with one trim code for every part

## 1 Symptom

The first model bench chose one trim code from the nominal device's zero
charge at 3.3 V and 27 C and ran every mismatch seed with it. The block
figures of `signoff sim signoff/cdc.toml model --corner ss_cold` (merge
commit 4231941) were run through the model that way, with code 19 on every
seed. The nominal device read 6 counts of 1024, but seed 3 read 0 at all
five supply and temperature points and seed 5 read 2, so the bench would
fail on a zero count of 0. At tt the nominal code also left a seed at 0.

## 2 Cause

A2's offset moves the charge a cycle by C_T Vos. Seed 3 is 1.48 mV below the
nominal device at ss_cold, 16.6 fC on the 11.2 pF of node T, which is 6.4
counts of 1024. The zero window of 3 to 7 counts cannot hold an offset of
that size, so one code for every part leaves some parts in the dead zone.

## 3 Fix

The trim is set from pins, so each part gets the code of its own zero charge.
The bench now picks each seed's code from that seed's zero charge at 3.3 V
and 27 C, offset included, and judges the zero count of 0 with it. With their
own codes the six devices at ss_cold read 3 to 7 counts at every point. The
drift figure is unchanged, because it is the spread of the unclamped
fractional count. The least count with the nominal code is still printed as
zero_least_count_nominal_code.
