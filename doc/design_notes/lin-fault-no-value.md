# LIN fault gave no value where the Calpha trim could not reach

## 1 Failure

The planted LIN fault, CHa drawn with 3 units (a_ch = 0.25), and then with
1 unit (a_ch = 1/12), was not counted as caught by the faults check. With
3 units the model bench exited with "LIN calibration: codes 0 and 63 give
961 and 1023, which leave out 929.85" at every corner (CI run R6). With 1
unit it did so at ff_cold only ("codes 0 and 63 give 721 and 897, which
leave out 925.85", the CI run of commit 573e574), while tt missed
lin_pressure at 8.61 %FS in a run by hand. A run that gives no value is not
a miss, so the faults check failed in both CI runs.

## 2 Cause

The calibration raised an error when no Calpha code brought the LIN count
at full scale to its target, and the model bench then printed no LIN
figures for the part. A tester's trim stops at its end code, and the part
is judged, and rejected, by the error that it then has.

## 3 Fix

`calibrate.alpha_search` returns the end code nearer the target with the
flag saturated, `calibrate_lin` keeps it, and the model bench prints
`lin_trima_saturated` beside the LIN figures of that code. `alpha_trim`
still fails where the trim must reach. In CI run R8 the 1-unit fault missed
lin_pressure at every corner, 5.39 %FS at ff_cold (code 63, saturated) to
8.99 %FS at ss_hot, and the good part's trims were not saturated at any
corner. Tests: tests/test_calibrate.py (both end codes, an unsaturated
target, a count that does not rise) and tests/test_model_bench.py (a_ch =
0.25 saturates at code 0, a_ch = 1/12 reaches code 60, and saturates at 63
with Calpha 40 fF low).
