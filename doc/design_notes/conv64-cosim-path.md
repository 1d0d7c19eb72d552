# conv64 command: path of the compiled logic

## 1 Failure

A deck that includes bench/cdc_ctrl_cosim.sp as it stands, run by ngspice
outside signoff, loaded no logic. Icarus reported "$root/build/logic/cdc_ctrl.vvp:
Unable to open input file", every logic output stayed at its initial level,
and the run ended without an error, so only the measures that found no event
showed it.

## 2 Cause

ngspice does not expand environment variables inside a model string, and it
turns the string to lower case. signoff mends both for a deck bench by copying
the vvp file into the run's folder under a name of its own. A command bench
writes its decks itself and gets no such help.

## 3 Fix

bench/scripts/conv64.py copies build/logic/cdc_ctrl.vvp into each conversion's
folder and writes a copy of the d_cosim wrapper that names it as
`./cdc_ctrl.vvp`, a relative name in lower case. The script fails if the
wrapper no longer names `$ROOT/build/logic/cdc_ctrl.vvp`, so the two files
cannot drift apart silently.
