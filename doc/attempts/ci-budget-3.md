# CI budget, attempt 3: fewer devices and fewer cycles

## Change

COUNT, DONE and OVR are driven by the logic bridge without output cells and
loads (48 transistors, about 15 % of each Newton iteration). The conv64
conversions are 68 cycles apart in place of 72, every bench runs only its
own conversions, and the steps bench starts its sensor step 10 cycles after
START and ends 6 cycles later. The benches keep trtol 1 and a 5 ns maximum
step, which carried every case where the first circuit stopped.

## Run

`signoff sim signoff/cdc.toml BENCH --corner tt` for conversion, supply,
overrange and conv64, with the benches of commit 799e53d (README section 5).

## Result

One conversion took 982 s of CPU and 87,211 time points (13 to 16
core-minutes on a shared machine). conv64 took 2,428 s for three
conversions. The 5 ns step adds about a fifth to the time points of a 20 ns
step, so the savings of this attempt are mostly spent on the step bound that
keeps the runs from stopping.

## Best figure

13 to 16 core-minutes a conversion at tt, about five times the plan. The
CI budget of 200 core-minutes stays open in signoff/pending. What would close
it lies in the simulator (a Newton limiter or a restart from the last
accepted point for OSDI devices), after which trtol 7 would halve the cost.
