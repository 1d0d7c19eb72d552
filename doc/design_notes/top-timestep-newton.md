# Top level: timestep too small after a failed Newton step

## Failure

The whole-converter transient stopped with "Timestep too small" at ff_cold in
the middle of a conversion, at the end of the over-range conversion at tt
(trouble reported at node xdut.xint.xcrs.nr), and on a 100 us supply ramp
near VDDA = 1.77 V. With the truncation tolerance raised to ngspice's default
(`set xtrtol=7`) the stops came every few microseconds, at every corner, with
either matrix solver and with a maximum step of 2, 5 or 20 ns.

## Cause

A stop of this kind is one failed Newton attempt that ngspice cannot recover
from. The following was measured on short windows of the converter benches
that stop within 20 s of CPU.

| Observation | How it was seen |
|---|---|
| After the stop, 1591 of 1616 MOS terminal voltages read NaN | `show n : vgs vds vsb ids` after the failed `run` |
| The first NaN comes from PSP103's own arithmetic, a logarithm of a negative argument | `log` of the C library wrapped in the run, first negative argument trapped under gdb |
| At that point the Newton iterate holds thousands of volts on a few nodes, while the last accepted point is normal | the iterate read from ngspice's solution vector at the trap, mapped to node names |
| Raising itl4 changes nothing | ngspice applies at least 100 iterations to every attempt |

The nodes that ran away differed from stop to stop. At tt during reset they
were the comparator preamplifier and latch (OA, OB, TAIL, O1) as the latch
decided 20 ns after CLK fell. On the ff_cold supply ramp they were the
CH_EN and CR_EN level shifters, their retiming latches and the Ch select gate.
Other stops came at the clock generator's B2 inverter and at the bias
start-up. Every one followed a step of 0.04 to 1 ns taken across the onset of
a fast regenerative or high-gain transition, where the step chosen by the
truncation error on the smooth part before it was too long.

Two properties of ngspice with OSDI models turn such an attempt into a stop.
PSP103 contains no `$limit`, so nothing bounds the Newton update, and an
attempt that does not converge can run away within its 100 iterations. After
a failed attempt ngspice cuts the step by eight and tries again, but OSDI
devices are evaluated at the previous iterate (CKTrhsOld) and have no
predictor from the last accepted state, so the retry starts from the
runaway iterate. Once that holds a NaN every retry fails, whatever the step,
until the step falls below its minimum. Built-in SPICE models recover from
the same attempt because they limit their junction and gate voltages and
predict from their stored state.

How often an attempt fails depends steeply on the step at the onset of the
edges, that is on the truncation tolerance. The table below lists the runs of
the same windows (tt unless noted, Sparse unless noted).

| Truncation tolerance and options | Window | Result |
|---|---|---|
| xtrtol=7, tmax 20 ns | x = 0.5, 12 us | stops at 0.66 us |
| xtrtol=7, KLU, tmax 20 ns | x = 0.5, 12 us | runs with the COUNT output cells, stops at 0.55 us without them |
| xtrtol=7, Sparse or KLU, tmax 5 ns | x = 0.5, 12 us | runs |
| xtrtol=7, tmax 5 ns | x = 0.85, 8 us | stops at 3.0 us, with KLU at 4.0 us |
| xtrtol=7, KLU, tmax 2 ns | x = 0.5, 12 us | stops at 11.0 us |
| xtrtol=7, tmax 5 ns | ff_cold, 2 MHz, 6 us | stops at 0.76 us, with KLU at 0.55 us |
| xtrtol=3, tmax 5 ns | x = 0.85, 8 us; ff_cold, 2 MHz, 6 us | stops at 7.0 us and 0.53 us |
| xtrtol=7, reltol=1e-4, tmax 5 ns | x = 0.85, 8 us | runs, at 10.5 s of CPU a microsecond |
| xtrtol=7, chgtol=1e-16, tmax 5 ns | ff_cold, 2 MHz, 6 us | runs, as slowly as trtol 1 |
| trtol 1, tmax 5 ns | x = 0.85, 4 us; ff_cold, 2 MHz, 6 us | runs |

A larger series resistance in the kit's cap_cmim, a second solver, a larger
pivot threshold, an ideal supply or an asymmetric comparator only moved the
stop. No block is at fault on its own: the comparator, the level shifters and
the clock generator switch as designed, and their edges are what a step has
to cross.

## Fix

The converter benches keep the truncation tolerance that ngspice applies
with XSPICE devices (trtol 1), because every larger tolerance stopped in one
of the windows above, and hold the time step to at most 5 ns. With these
settings the runs below, with the benches of commit 799e53d, went to their
ends, including the three where the first circuit had stopped. The conv64
decks are those that `signoff sim signoff/cdc.toml conv64` writes, run at
1 MHz only. The 100 us supply ramp was not run again.

| Run (`signoff sim signoff/cdc.toml ...`) | Result |
|---|---|
| `conv64 --corner tt`, 1 MHz | 210 us, counts 0, 19, 57 |
| `conv64 --corner ff_cold`, 1 MHz | 210 us, counts 0, 22, 64 with OVR (expected 64.39) |
| `conversion --corner ff_cold --at fclk=2e6` | 40 us, count 20 (expected 21.77) |
| `overrange --corner tt` | 142 us, count 64 with OVR, then 19 (expected 19.44) |
| `conversion --corner tt` | 74 us, count 19 |
| `supply --corner tt` | 74 us (87,211 time points) |
| `overrange --corner ff_cold` | 142 us, count 64 with OVR, then 22 (expected 21.77) |
| `overrange --corner ss_cold` | 142 us, count 64 with OVR, then 17 (expected 17.70) |

One conversion at tt and 2 MHz still stopped at 0.62 us, on a clock edge
during the supply ramp. The bench clock therefore starts once the supplies
are up (at 1.5 us at 1 MHz and 1.25 us at 2 MHz, on the same phase as
before), which carried that run to its end (count 16 against 19.44 expected, a
miss of 3.4 counts at 2 MHz that this note does not explain). The runs in the
table above were made with the clock running from the start of the ramp.

These settings make a stop rare, not impossible. The cause lies in the
simulator, and its remedies are a Newton limiter or a predictor for OSDI
devices, or a restart of a failed attempt from the last accepted solution.
Once a stop cannot poison the retry, trtol 7 would halve the cost of the
benches (design note "Top level: simulation time").
