# Logic bench: unknown outputs between clock edges not counted

## 1 Failure

A scratch copy of cdc_ctrl whose sequencer was reset only on the clock
failed reset_release, yet unknown_outputs read 0.

## 2 Cause

Every output of that copy was X from the release of RST_N, which happens
mid-phase, to the next falling edge. The monitor sampled the outputs only
1 ps after time zero and after each clock edge, so it never saw them.
reset_release samples 1 ps after the release and caught the X as a failure.

## 3 Fix

The monitor also samples 1 ps after every change of an output or of RST_N.
The same copy then gave unknown_outputs = 6, with every output flagged
after release at 1.750 us.
