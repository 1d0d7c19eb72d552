# Integrator: sensor charge not settled at the end of phi1

## 1 Failure

The steps bench at tt without mismatch gave a ratio of 0.8946 against the
specification's window of 0.8955 to 0.9045 (`signoff sim signoff/cdc.toml
steps --corner tt --samples 0`, commit 416e7f4), and conv64 missed at ss_hot
with an error of 1.62 counts at x = 0.75. The sensor step fell short of its
settled value while the Cr step did not.

## 2 Cause

At the start of phi1 EXC, the A1 reset and the Cc and Cr bottom plates all
move on P1, about 5 ns (tt) to 10 ns (ss_hot) before P1E connects T to S. The
sensor kicks OUT1 up to 2.34 V, and A1, whose output can sink only the
folding current (67.5 uA at tt), then slews OUT1 back to VREF for about
150 ns. Cc's charge reaches T within nanoseconds, so A2 first moves down and
then integrates CH's charge as it arrives. Once A1 has finished, the charge
left on T decays with a time constant near the sum of two terms, listed below
with the values of this circuit at tt from table 11 of the budget.

| Term | Expression | tt |
|---|---|---|
| A2 loop | (CL + Ci (1 - beta)) / (gm beta), with beta = Ci / (Ci + CT) | 31 ns |
| T switch | Ron CT | 15 ns |

The tail read on T in the transistor waveform was 72 ns in the first circuit
and is 42 ns now. The charge still on T when P1E opens is lost to VREF in the
next phi2. It grows with the charge that A1 brings in, so it acts as a gain
error on C(x) that the Cr step shares only in part. The slow corners are the
worst, because A2's gm falls (481 uS at ss_hot against 570 uS at tt) and Ron
rises (1.73 against 1.46 kohm).

Note that T floats for the few nanoseconds between P1 and P1E and rises to
about 1.4 V, which forward-biases no junction. Closing P1E ahead of the bottom
plates would change only those nanoseconds, while the residue is set by the
tail after A1 stops slewing.

## 3 Fix

A2's tail current is raised from 50 to 75 uA, with the input pair widened to
300 um so that gm/ID stays at 15, and the folding sinks raised to 55 um so
that the cascodes keep 17.5 uA. This adds 25.3 uA at tt (A2 from 98.1 to
123.4 uA in `signoff sim signoff/cdc.toml ota_int_ac --corner tt`). The T
switches are 5 um wide with 2.5 um dummies, which halves Ron CT. The phase
order and the 3 pF fixed load are unchanged.

The residue is measured by the phi1_residue testbench (signal path, bias,
gate rail, clock generator and comparator, no logic, fixed enables). Every
phi1 starts from a reset integrator, and the residue is Ci times the
difference between the held step with a 500 ns phi1 and with a 4.5 us phi1.
The testbench is not yet listed in signoff/cdc.toml, so it was run by plain
ngspice behind the header that signoff writes for each corner (models,
options, temperature, vdd and vddd), with the netlists of commit b882b2c. The
table below lists the residue at x = 0.75 with the decision clear, and the
step ratio of the short runs against the settled one.

| Corner | Residue, first circuit (fC) | Residue, this circuit (fC) | Ratio, this circuit | Ratio settled |
|---|---|---|---|---|
| tt | 15.3 | 0.85 | 0.89953 | 0.89984 |
| ss_hot | 58.3 | 6.04 | 0.81646 | 0.81823 |
| ss_cold | | 7.31 | 0.81596 | 0.81850 |
| ff_cold | | 0.06 | 0.99914 | 0.99917 |

The residue at ss_cold and ss_hot is worth 0.15 to 0.18 counts in a 64-cycle
conversion at x = 0.75. The steps bench at tt without mismatch now gives
0.89927, and its 20 mismatch samples 0.89876 to 0.89991. The conversion bench
at ss_hot (`signoff sim signoff/cdc.toml conv64 --corner ss_hot`, device
sizes of commit b882b2c) counts 0, 18 and 52 against 0.24, 17.70 and 52.62, so the
largest error fell from 1.62 to 0.62 counts. The other corners of conv64 were
not rerun.

A2's least phase margin (`signoff sim signoff/cdc.toml loop_int --corner X`)
is 66.1 deg at tt, 70.2 deg at ss_hot, 66.5 deg at ss_cold and 60.9 deg at
ff_cold, all in the phi2 reset loop, against the specification's 55 deg.

## 4 Budget model

sizing/budget.py models phi1 as a transient of OUT1, T, S and A2's output
(table 11 of its printout). A1 is a slew-limited follower, T floats until
P1E, A2 is a transconductance with a tanh slew limit, and gm, the sink
currents and Ron come from an operating point of the design's own bias,
gate rail and OTAs at each corner. Its residue at x = 0.75 against the
transistor figures above is as follows.

| Corner | Model (fC) | phi1_residue (fC) | Model / transistor |
|---|---|---|---|
| tt | 1.32 | 0.85 | 1.55 |
| ss_hot | 6.48 | 6.04 | 1.07 |
| ss_cold | 9.75 | 7.31 | 1.33 |
| ff_cold | 0.20 | 0.06 | 3.1 |

At ff_cold both figures are below 0.2 fC, which is near the resolution of
the transistor run, and the factor there carries no weight.

## 5 Measurement trap

The first version of the testbench read A2's output against ground 150 ns
into phi2. A1 is still driving the sample through CH, T and the 100 ohm VREF
source then, so VREF, S and the output sit 2.6 mV high at x = 0.75 and the
settled ratio read 0.907. The testbench now reads the output against VREF,
250 ns into phi2.
