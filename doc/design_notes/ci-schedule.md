# CI schedule

## 1 How signoff runs a configuration

`signoff run` hands out cores from one pool of places, set by `-j` and by
default the number of CPUs that the process may use (eight here). Every bench
run takes one place while it lasts, a deck and a command alike, however many
processes the command starts. The runs are queued in the order of the rows,
the locked rows of cdc.limits.toml first and the configuration's own rows
after them, so the over-range bench comes last. Within a row the runs go
corner by corner and then through the row's `at` values, and a run that two
rows need (conv64 at one corner for count64 and agree) is made once. The
checks other than goals and faults run at the same time and share the pool.
The faults check runs after them and reruns each fault's row at every corner
in a copy of the project, with the places divided among the faults. A run
that outlasts its bench's `minutes` (30 by default) is killed with its
process group and fails.

A command bench receives a row's `at` values twice, as an environment
variable (SIGNOFF_FCLK = 2000000.0) and as a `.param fclk` line in
$SIGNOFF_HEADER. With no `at` value neither is set, so conv64 takes 1 MHz by
default and sets the clock after the bench body, where the last `.param`
holds. `signoff sim signoff/cdc.toml conv64 --corner tt` runs the point of
every row at tt, that is the 1 MHz and the 2 MHz runs at once (six ngspice
processes), and `--at fclk=2e6` runs only the second.

These facts come from `signoff help spec`, from `signoff sim` runs of a
short probe command and of conv64 watched in the process table, and from the
`-j` option and the run queue in signoff's installed source, which was read
and not changed.

## 2 Consequence for CI

With the default pool the first eight places of cdc.toml go to the eight
conv64 runs (four corners at 1 and 2 MHz), which keep 24 ngspice processes
busy on eight cores. Every other run waits until one of them ends, after
about three conversions' worth of CPU (3c, with c the CPU of one conversion),
and the over-range bench, whose two conversions run in series, then adds
another 2c. With c = 10.5 core-minutes that is about 53 minutes before the
faults check, which leaves no margin under 60.

`.ci/run` therefore runs cdc.toml with `-j 64`, so that every run starts at
once, and conv64's command runs at nice 10. The single-process benches then
take the cores first, the over-range bench among them, and the 24
conversions fill the rest, so the wall time approaches the CPU time divided
by eight. integrator.toml runs beside it in the background with the default
pool, and each configuration keeps its own exit status.

## 3 Expected plan

The plan below takes the measured costs of section 4 where there are any.
The other corners of conv64, the over-range bench with the merged netlist,
steps on the signal path and the model were not run here, so their costs are
estimates.

| Row or check | Runs | Cost a run | Core-minutes |
|---|---|---|---|
| conv64 at 1 MHz (count64_tt, count64, agree) | 4 | 3 conversions side by side, 10.5 to 11.1 core-minutes each at tt | about 130 |
| conv64 at 2 MHz (count64_2mhz) | 4 | 3 conversions side by side, 10.1 to 10.4 core-minutes each at tt | about 125 |
| overrange | 1 | 2 conversions in series, estimated from c | about 22 |
| steps on the signal path, 20 samples | 20 | under 2 (plan) | about 30 |
| supply over ten cycles | 1 | 3.1 core-minutes at tt | 3 |
| model (block benches and 1024-cycle records) | 4 | plan | about 20 |
| loops, start-up, logic bench, flow, DRC, LVS, extraction, faults, build and tests | | plan | about 40 |
| total | | | about 370, 46 minutes at 8 busy cores |

The agree row adds the model's block benches at 1 MHz as a fourth process
beside the three conversions, and its cost is inside the model's share
above. The over-range bench is the longest single process at about 22
minutes, and starts at the beginning of the run. Note that the CPU time of
a conversion grows when all eight cores are busy (the earlier landing run
took about 1,500 s a conversion against 982 s on a quiet machine), so the
plan keeps about ten minutes of margin for that.

## 4 Measured

The runs below used the finger-merged extraction of the integrator
(`make extract`) at tt, on the machine shared with other work.

| Run | Figures | CPU | Wall |
|---|---|---|---|
| `signoff sim signoff/cdc.toml conv64 --corner tt`, 1 MHz | counts 0, 19, 58; errors 0.409, 0.600, 0.020; frac 0.309, 19.499, 57.857 | 629, 665 and 665 s | 11.2 min |
| `signoff sim signoff/cdc.toml conv64 --corner tt --at fclk=2e6` | counts 0, 18, 49; errors 0.409, 1.600, 8.980; frac -0.314, 18.027, 49.107 | 606, 616 and 623 s | 10.5 min |
| `signoff sim signoff/cdc.toml supply --corner tt` | idd_ua 316.86 | 184 s | 3.1 min |

The 1 MHz wall time includes the first minute of the 2 MHz run, which
started beside it and was stopped. CI with this schedule has not been run
whole.

## 5 Whole run

`bash .ci/run` in a fresh clone of commit 0d0a33b, beside a read-only copy
of shared/ with an empty HOME and CI=true, took 2844 s of wall time and 369
core-minutes on 8 cores, close to the plan of section 3. About 50 ngspice
processes ran at once in the first minutes and memory use stayed under 3 GB.
The single-process benches ended within about 15 minutes, the over-range
bench within about 25, and the 24 conversions of conv64 near 46 minutes,
after which the faults check took about a minute.

## 6 Clock at rest during power-up

A converter bench ran its clock from the end of the supply ramp, so a
2 MHz conversion spent 13 of its 66 cycles before START and a 1 MHz one 6,
at about 300 time points an edge. The clock now gives one cycle once the
supplies are up, which clears the logic's flops while RST_N is low, and
rests low (phi2) until three cycles before START. Those three cycles release
the logic's reset synchroniser and sample START, as before. The bias and the
gate rail settle without clock edges.

The state at the start of a conversion was compared with probe decks of
`bench/common/setup.sp` before and after the change, at ss_cold and ff_cold
with a 2 MHz clock, x = 0.75 and the integrator as its schematic, up to two
cycles after START. A2's output after the first and second integration
agreed within 2 uV (1.082385 against 1.082387 V at ss_cold) and the gate
rail at START within 0.7 mV, while the time points of that window fell from
19,218 to 10,335 at ss_cold and from 20,495 to 10,816 at ff_cold. The probe
decks were scratch files and were not kept. Over a whole 2 MHz conversion
the rest removes about 15 % of the time points and about 2 % at 1 MHz, about
27 core-minutes of CI over the 24 conversions of conv64, which pays for the
LIN conversion of count64_lin and its block benches (about 16).

## 7 Cost of the LIN circuits

The LIN mode adds TB's switches, Calpha with its trim, the gating of the
decision and one more enable path to every converter run. In a first cut the
merged extraction of the integrator held 154 MOS (88 before) and 2,573
capacitors (1,068 before), because Magic couples nearly every pair of the
channel tracks, and a 20 us window of a conversion at tt (power-up, START
and six cycles at x = 0.75) cost 4.4 ms a Newton iteration against 2.6 ms
for the circuit of commit bff23f6, run side by side. Each MOS is evaluated in
every iteration whether it switches or not, so the cost follows the device
count. Four changes brought it back:

| Change | Devices | Effect |
|---|---|---|
| KLU in place of Sparse in the converter benches (setup.sp) | none | 4.4 to 3.4 ms an iteration on the first cut, 2.6 to 2.3 ms on bff23f6 |
| trim bits through a six-transistor static shifter that gives the bit and its complement (levelshift_static) | 120 in the twelve shifters become 72, and the integrator's twelve trim inverters (24) go | about 3.4 to 3.1 ms with the next change |
| couplings below 0.5 fF between nets other than S, T, TB, OUT, CIO and A2's inner nodes moved to ground on both sides (merge_fingers.py) | 2,573 capacitors become 613 | |
| RST_N, START, MODE64 and LIN read by the logic's bridge directly, without input cells | 16 | |

The last pair of runs of that window, side by side on the same loaded
machine, took 2.87 ms an iteration for the final circuit (130 MOS in the
integrator) against 2.85 ms for bff23f6, with 49,551 against 55,061
iterations, the difference being the clock's rest during power-up. The
probe decks were scratch files and were not kept.

## 8 One place a core for the conversions

CI run R6 (commit 3486418) took 3965 s and 516 core-minutes, and the run
after it 4222 s and 549, over the hour; the machine was busy on its eight
cores the whole time, so the wall time followed the CPU. Every conversion of
conv64 now waits for one of nine places (bench/scripts/slots.py), because a
probe of the same 14 us deck cost 23 % more CPU with 24 copies at once than
with 8 (doc/attempts/ci-budget-5.md). A conversion's place is given back as
soon as its ngspice ends, so that a run whose other conversions still wait
never holds one idle. The other benches and the over-range bench do not take
places; they end within the first quarter hour except over range.

CI run R8 (commit b7cf7d3) took 3771 s and 467 core-minutes and ended in
SIGNOFF PASS on both configurations. The rounds of conversions ended near
27, 44 and 58 minutes of the run, the third with 7 conversions and one core
idle, and the faults check took 239 s after them. The hour is still missed by
about 3 minutes.
