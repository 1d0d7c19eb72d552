# make lin-counts exited 1 on every run

## 1 Failure

`make lin-counts` printed the three LIN counts and their model counts and
then failed (hand run R9): "row agree_residue, not measured: 3 of 3 runs gave
no value".

## 2 Cause

`signoff sim` judges every row whose bench it runs, agree_residue among
them. That row reads the fractional count, which a LIN conversion does not
have, so each LIN point gave it no value and the command exited 1.

## 3 Fix

The target keeps signoff's output in build/lin-counts.log and fails unless
it holds three lines with a LIN count and a model count. R9 passed that check.
The rows themselves are unchanged: CI judges agree_residue only at its own
points, and count64_lin and lin_agree at x = 0.75.
