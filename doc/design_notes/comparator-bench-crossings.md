# Comparator bench: timestep too small at the crossings

## 1 Failure

comparator_tb stopped with "Timestep too small ... trouble with node ib1" at
three of the four crossings: x_ss_cold_high (3.9 us), x_ff_hot_low (0.50 us)
and x_ff_wcs (0.40 us). The bench then drove both comparators' bias pins
from ideal current sinks with an estimated temperature slope and ran at
ngspice's default truncation tolerance of 7, because it holds no XSPICE
device.

## 2 Cause

The stop is the failed Newton attempt of the design note "Top level:
timestep too small after a failed Newton step", met at the onset of a latch
decision. The node named in the message is not where it starts. The runs
below were made at x_ff_wcs. The first three used the bench of commit
77984bb (the ngspice runs on a copy of the first run's folder, with the
kit's OSDI models loaded), the fourth the bench with the bias block alone,
and the last the bench of commit f80dd78.

| Run | Bias | Tolerance | Result |
|---|---|---|---|
| `signoff sim bench/crossings.toml comparator_tb --corner x_ff_wcs --out build/crossings/trial0` | ideal sinks | trtol 7 | stops at 0.40075 us, node ib1 |
| ngspice on the deck of that run, `show n : vgs vds ids` after the stop | ideal sinks | trtol 7 | stops at 0.40075 us, all 154 MOS read NaN |
| ngspice on the same deck with `.options trtol=1` and a 5 ns step bound | ideal sinks | trtol 1, 5 ns | stops at 17.90 us, node ib1 |
| `signoff sim bench/crossings.toml comparator_tb --corner x_ff_wcs --out build/crossings/trialA` | bias block | trtol 7 | stops at 3.601 us, node xbias.n1 |
| `signoff sim bench/crossings.toml comparator_tb --corner x_ff_wcs --out build/crossings/attempt1` | bias block | trtol 1, 5 ns | runs to 20 us |

The stops in the table (0.40075, 3.601 and 17.90 us) fall 0.75 to 1.2 ns
after a multiple of 100 ns, that is on a rising edge of the 10 MHz strobe of
the offset comparator (XOFS). The other two crossings had stopped at 0.50 and
3.9 us. At 0.40 and 0.50 us the strobe of the comparator under test has not
yet started (its first one follows the CLK fall at 0.6 us) and no clock edge
is due, so the only switching in the circuit is the offset comparator's
latch. After the stop every MOS terminal voltage reads NaN, as in the
top-level note.

The node in the message is the first free node of the circuit's node list,
after the three supplies, in both versions of the bench. That is IB1 with
the ideal sinks and xbias.n1, the first node of the bias block, once the
block is placed. The name follows the node order while every node holds
NaN, and the ideal sink on IB1 is not the origin of the stop.

The ideal sinks may still make a stop more likely. At trtol 1 with the 5 ns
bound they stopped at 17.90 us, where the bias block ran to its end. A
plausible reason is that an ideal sink keeps drawing its full current when a
Newton iterate turns the diode off, so only gmin holds the node, while the
bias block's cascode sink loses its current as its drain falls. This was not
traced in the solver, and the comparison rests on one run of each case at
one crossing.

## 3 Fix

The bench now takes both comparators' bias from the bias block, as the
converter does (IB_CMP to the comparator under test, IB_SH to the offset
comparator, the other two sinks tied to VDDA). It runs at trtol 1 with a
5 ns step bound, the settings of the converter benches. Both changes are
needed, because each one alone stopped at x_ff_wcs (table above). The
comparator itself is unchanged. Every crossing and every CI corner then ran
to its end (document "Block benches at the crossings", section 2, and the
attempt record "Crossings, comparator, attempt 1").

The bias current now follows the bias block over temperature in place of the
estimated slope. At the cold crossings the comparator is biased at about
3.7 uA in place of 3.3 uA, and at the hot ones at about 7.2 uA in place
of 7.4 uA.
