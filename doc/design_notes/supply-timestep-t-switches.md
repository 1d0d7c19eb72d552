# Supply bench: timestep too small with the 5 um T switches

## 1 Failure

With the T switches at 5 um and A2 at 75 uA (commit b882b2c and later),
`signoff sim signoff/cdc.toml supply --corner tt` stopped at 36.5 us with
"Timestep too small ... trouble with node vdda", so the supply row gave no
value. 36.5 us is a rising edge of CLK, the start of a phi1. The same bench
with the first circuit's 2.5 um T switches and the new A2, everything else
equal, ran to the end and gave 316.08 uA (290.8 uA before the A2 change). The
first attempt at wider T switches (doc/attempts/steps-1.md) also stopped,
then during the supply ramp.

## 2 Cause

Not found. Two runs with 5 um T switches stopped and the runs with 2.5 um did
not, which points at the T switches but does not prove it, because these
stops move with any change of the circuit (doc/design_notes/phi1-residue-timestep.md).
At the rising edge of CLK, T floats between P2E and P1E while the bottom
plates step, and the T switch to S then closes on a difference of about
0.4 V.

## 3 Fix

Not made. The 2.5 um switches are not a fix, because the budget's phi1 model
puts the residue at ss_hot back at 26 fC (0.8 % on the step ratio) with
them. The supply current of this circuit is 316 uA at tt from the run with
2.5 um switches, since the switch width does not change the current.
