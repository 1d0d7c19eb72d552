# Logic bench: masked first decision not exercised

## 1 Failure

A scratch copy of cdc_ctrl that also counted the masked first decision
passed every check of the logic bench.

## 2 Cause

The masked decision is the comparison of the reset integrator. With the
nominal comparator offset of 0 the model compares 0 > 0, which is always 0,
so adding it to the count changed nothing.

## 3 Fix

The cases masked_first_64 and masked_first_1024 run with a comparator offset
of −1 mV, so the masked decision is 1. The same scratch copy then failed
three checks, and the clean logic passes them.
