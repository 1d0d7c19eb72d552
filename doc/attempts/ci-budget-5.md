# CI budget, attempt 5: one place a core for the conversions

## Change

`.ci/run` starts every run of signoff/cdc.toml at once, so about 27 ngspice
conversions and the other benches shared 8 cores. Each conversion of conv64
now waits for one of nine places (the usable cores and one more), each an
exclusive lock on a file in build/slots, taken before ngspice starts and
given back when it ends (bench/scripts/slots.py). Nine places put the 25
conversions of conv64 into three rounds, the last 7 wide, where eight would
leave a fourth round of one conversion alone. The benches, the circuits and
the simulator options are unchanged.

## Run

A probe of the cost of sharing: the deck of the first conversion of conv64 at
tt from CI run R6 (x changed to 0.5, stopped at 14 us: power-up, START and
six cycles; 15,470 time points and 49,514 iterations), run with signoff's
start-up file, as 8 and then as 24 copies at once on the otherwise idle
machine.

| Copies at once | CPU a copy | Wall time |
|---|---|---|
| 8 | 126.6 to 138.5 s, 2.66 ms an iteration | 127 to 139 s |
| 24 | 160.8 s on average | 482 s on average |

The same deck costs 23 % more CPU when three processes share each core. A
first probe ran without signoff's start-up file and so without
`num_threads=1`; it took 880 s a copy with 8 copies, which shows what a
run with more than one thread a process would cost here.

## Result

`bash .ci/run` in a fresh clone of commit b7cf7d3 beside a read-only copy
of shared/, with an empty HOME and CI=true (run R8), took 3771 s of wall
time and 467 core-minutes, against 3965 s and 516 for R6 on the same
circuits and 4222 s and 549 for the CI run of commit 573e574. Both
configurations ended in SIGNOFF PASS. Watched in the process table: the
other benches held most of the cores for the first 12 minutes, with the
first nine conversions at nice 10 beside them; the rounds of conversions
ended near 27, 44 and 58 minutes, the last 7 wide with one core idle; the
faults check then took 239 s. A conversion cost 14 to 14.5 core-minutes in
the second round.

## Best figure

3771 s on 8 cores, over the plan's 60 minutes and under the hard limit of
120. What is left is CPU: about 25 conversions of 14 core-minutes, the
block benches that conv64 and the model each run at every corner, and the
faults check after the rows.
