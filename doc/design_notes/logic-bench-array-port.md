# Logic bench: A1 table lost at the model's array port

## 1 Failure

The first run of the logic bench counted 0 in every conversion and failed
every balance check, while the count still matched the model's own
decisions. The model's integrator state read NaN.

## 2 Cause

The bench gave the A1 table (x_point, e_a1, q_res) its values in the
declarations. Icarus 13.0 does not pass such initial values of an unpacked
real array through a module port, so the model read zeros for every x_point,
the interpolation divided by zero, and every charge became NaN. A NaN never
compares above the offset, so every decision was 0.

## 3 Fix

The bench writes the table element by element in an initial block at time
zero, as `model/conversions.sv` does when it reads its job file. The 1024-cycle
conversion at x = 0 expects a count of 4, so a NaN model fails its balance
check.
