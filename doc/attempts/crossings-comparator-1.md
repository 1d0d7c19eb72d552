# Crossings, comparator, attempt 1: bias block and trtol 1

## Change

comparator_tb takes both comparators' bias from the bias block in place of
the two ideal sinks with an estimated temperature slope. IB_CMP feeds the
comparator under test, IB_SH the offset comparator, and the integrator and
gate-rail sinks are tied to VDDA. The deck holds a nodeset on the bias core
as the start-up bench does. It runs at trtol 1 with a 5 ns step bound, as
the converter benches do. No tolerance that a figure depends on was
loosened, and the comparator is unchanged.

The reason is the design note "Comparator bench: timestep too small at the
crossings". The stops came from a failed Newton attempt on the offset
comparator's latch edges, and at x_ff_wcs each change alone still stopped
(bias block at trtol 7 at 3.601 us, ideal sinks at trtol 1 at 17.90 us).

## Runs

The base is commit 77984bb. The bench of the runs is that of commit f80dd78.
Each run was made with
`signoff sim CONFIG comparator_tb --corner CORNER --out build/crossings/final/CORNER`,
CONFIG being bench/crossings.toml for the crossings and signoff/cdc.toml for
the CI corners, two runs side by side. The first run at x_ff_wcs
(`--out build/crossings/attempt1`) took 126 s of CPU and gave the same
figures.

The figures of every run are listed below. The decision time is the worse of
the two input signs at 1 mV after a large input. The offset and hysteresis
come from the 0.2 mV-a-strobe ramps of the nominal part, and the current is
the comparator's own supply (VDDC) including its bias diode.

| Corner | Result | Decision (ns) | Offset (mV) | Hysteresis (mV) | Kickback (mV) | Current (uA) |
|---|---|---|---|---|---|---|
| x_ss_cold_high | 20 us, ends | 1.23 | 0.053 | 0.40 | 0.13 | 11.7 |
| x_ff_hot_low   | 20 us, ends | 1.84 | 0.020 | 0.40 | 0.09 | 21.8 |
| x_ss_bcs       | 20 us, ends | 2.37 | 0.008 | 0.41 | 0.06 | 22.3 |
| x_ff_wcs       | 20 us, ends | 0.93 | 0.078 | 0.40 | 0.16 | 11.5 |
| tt             | 20 us, ends | 1.33 | 0.042 | 0.40 | 0.12 | 15.4 |
| ss_hot         | 20 us, ends | 2.35 | 0.012 | 0.41 | 0.07 | 17.0 |
| ss_cold        | 20 us, ends | 1.64 | 0.022 | 0.40 | 0.06 | 11.4 |
| ff_cold        | 20 us, ends | 0.93 | -0.040 | 0.19 | 0.15 | 15.1 |

Both held output levels stayed within 1.6 mV of their rails at every corner.

## Verdict

Every crossing and every CI corner ran to its end, and the decision time
stays under its 50 ns budget by a factor of 20 or more. No further attempt
was needed.
