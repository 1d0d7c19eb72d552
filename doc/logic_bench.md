# Control-logic bench

## 1 Bench

The logic bench (`bench/logic_tb.sv`, bench name `logic`) runs the control
logic `cdc_ctrl` in Icarus around the real-number model `cdc_model`, wired as
in `model/conversions.sv`. The model integrates on every rising edge of CLK
from the logic's own INT_RST, CH_EN, CR_EN and LIN_EN, compares on every
falling edge and returns its decision to the logic's DEC input, so the loop
is closed by the logic under test. The clock is 1 MHz with phi1 high, and
two conversions are repeated with the 2 MHz stretch clock.

The bench counts the model's decisions itself. Integration k is the k-th
rising edge with INT_RST low after START, and d[k] is the decision taken on
the falling edge after it. COUNT must equal d[1] + ... + d[N] exactly, or 1023
where that sum is 1024, and must lie within one count of N·ΔC/Cr, with ΔC
taken from the model's own C(x).

A conversion started with LIN high is a LIN conversion, in which LIN_EN takes
the place of CR_EN and a decision of 1 removes the LIN reference instead of
Cr·Vr. Its COUNT must lie within one count of the LIN balance

    (g·N·ΔC − g·Ch) / (C(x) − g·Cα) + 1/2,  floored at 0,  g = 1/(1 − CHa/CH)

with Cα the applied value (base plus TRIMA steps). The Ch term is the
first-cycle step, which is two LIN references at x = 0 and is therefore kept
in the expectation. The half count centres the quantization.

Each check prints one line, `PASS name: reason` or `FAIL name: reason`. The
run ends with `checks`, `failures` and `unknown_outputs`. The logic bench
needs no block bench and no corner, because the model's parameters are typed
into the bench.

## 2 Model parameters

The model runs with the nominal values below and no error term.

| Parameter | Value |
|---|---|
| Cr | 2.4 pF |
| Cc | 1.6 pF |
| Trim step, code | 10 fF, 39 (ΔC = +10 fF at x = 0) |
| Ch | 1.2 pF |
| Ci | 9.6 pF |
| CH/Cf | 1 |
| Vr | 1.0 V |
| A1 gain error, phi1 residue | 0 at every table point |
| Leak, zero charge, A2 offset | 0 |
| Comparator offset | 0, or −1 mV in the masked-decision cases |
| CHa/CH (a_ch) | 2/12, so g = 1.2 |
| Cα base (calpha) | 0.8 pF |
| Cα trim step, code (ctrima, trima) | 10 fF, 27 (Cα = 1.07 pF) |
| Charge with decisions of 1 (q_d) | 0 |

## 3 Cases

The cases are listed in the table below in the order in which they run. A
conversion case gives five checks, named after the case with the endings
`_start`, `_count`, `_balance` (or `_full_scale` over range), `_ovr` and
`_sequence`.

| Case | Conditions | Checked |
|---|---|---|
| reset_values | RST_N low from time zero for three clock edges | COUNT 0, DONE 0, OVR 0, INT_RST 1, CR_EN 0, CH_EN 0, LIN_EN 0 |
| reset_release | RST_N released mid-phase, then idle for three cycles | outputs stay at their reset values |
| conv64_x000 to conv64_x075, conv1024_x000 to conv1024_x075 | x = 0, 0.3, 0.5 and 0.75 in each mode | the five conversion checks |
| masked_first_64, masked_first_1024 | comparator offset −1 mV, so the masked decision on the reset integrator is 1 | the masked decision is not counted |
| overrange64, overrange1024 | x = 0.85 (ΔC > Cr) | COUNT 64 or 1023, OVR set |
| after_overrange64, after_overrange1024 | in range right after the over-range conversion | OVR clear, count correct |
| start_held, start_held_restart | START high from before the start edge through DONE | the conversion is not restarted, DONE is high for one cycle and falls as the held START starts a second conversion, COUNT is held through it |
| start_held_second, start_held_idle | START dropped during the second conversion | second count correct, DONE and COUNT held for eight edges after it |
| mode_to_1024, mode_to_64 | MODE64 changed ten cycles into a conversion | the conversion keeps the mode sampled with START (65 or 1025 integrations) and its count |
| reset_before | over-range conversion, so COUNT and OVR are set | the five conversion checks |
| reset_mid, reset_mid_assert | a conversion at x = 0.5 in which RST_N falls mid-phase in the 21st cycle | the `_start` check, then outputs at their reset values 1 ps after RST_N falls |
| reset_mid_hold | RST_N low for four cycles with START high | outputs stay reset, the model's integrator reads 0 after every rising edge, START is ignored |
| reset_mid_release, reset_after | RST_N released mid-phase, then a conversion at x = 0.5 | outputs stay reset for a cycle, then a correct count |
| back_to_back_1 to back_to_back_5 | START at the first falling edge after DONE, both modes, one over range | the five conversion checks for each |
| conv64_x050_2mhz, conv1024_x075_2mhz | 2 MHz clock | the five conversion checks |
| lin64_x000 to lin64_x075, lin1024_x000 to lin1024_x075 | LIN, x = 0, 0.3, 0.5 and 0.75 in each mode | the five conversion checks against the LIN balance |
| lin_masked_first_64 | LIN, comparator offset −1 mV | the masked decision is not counted |
| lin_overrange64, lin_overrange1024 | LIN, x = 0.9 (the LIN count passes N above x = 0.833) | COUNT 64 or 1023, OVR set |
| lin_after_overrange64, lin_after_overrange1024 | LIN, in range right after the over-range conversion | OVR clear, count correct |
| lin_to_linear | LIN conversion (N = 64, x = 0.5) with LIN dropped ten cycles in | the conversion keeps the LIN sampled with START, with LIN_EN in integrations 2 to 65, and its count against the LIN balance |
| linear_to_lin | linear conversion (N = 1024, x = 0.5) with LIN raised ten cycles in | the conversion stays linear, with CR_EN in integrations 2 to 1025, and its count against N·ΔC/Cr |
| lin_reset_before, lin_reset_mid, lin_reset_mid_assert, lin_reset_mid_hold, lin_reset_mid_release, lin_reset_after | the reset cases above with LIN conversions | as in the linear cases |
| lin_back_to_back_1 to lin_back_to_back_4 | START at the first falling edge after DONE, LIN given as 1, 0, 1, 0 | the five conversion checks for each, in its own mode |
| port_rules | every falling edge of the run | COUNT and OVR change only as DONE rises, DONE falls only at an edge that samples START high, INT_RST is high when DONE rises, except across a reset |
| reference_enables | 1 ps after every clock edge and every change of CR_EN or LIN_EN, to the end of the run | CR_EN is never high while the last START gave LIN, and LIN_EN never while it did not |
| reset_outputs_known | 1 ps after time zero, after every clock edge and after every change of an output or RST_N, to the end of the run | no output is X or Z |

The five conversion checks are the following.

| Check | Passes when |
|---|---|
| _start | 1 ps after the START edge DONE is 0, INT_RST 0, CH_EN 1, CR_EN 0, LIN_EN 0, and COUNT and OVR hold their values from before the edge |
| _count | COUNT equals the bench's own sum of d[1..N], clamped at 1023 |
| _balance | COUNT lies within N·ΔC/Cr ± 1, or within the LIN balance ± 1 in a LIN conversion |
| _full_scale | COUNT is 64 (N = 64) or 1023 (N = 1024) |
| _ovr | OVR is set exactly when all N decisions were 1, as the case expects |
| _sequence | DONE rises N + 1 falling edges after START, after N + 1 integrations, with CH_EN high in the first integration only, the reference enable of the conversion's mode (CR_EN, or LIN_EN in LIN) high in integrations 2 to N + 1 and the other low throughout, and INT_RST high and all three enables low at DONE |

Every output found unknown adds one to `unknown_outputs`, once per output,
and fails `reset_outputs_known`. LIN_EN is among the outputs sampled. A
conversion that gives no DONE within N + 4 falling edges fails a check ending
in `_done`, and the bench then resets the logic and goes on with the next
case.

## 4 Runner

The command `python3 bench/scripts/logic_bench.py` compiles the logic, the
model and the bench with `iverilog -g2012` into the run folder, runs `vvp`
there and prints `failures = N` and `unknown_outputs = N`. It prints no figure
and exits with code 1 if a tool is missing, a source is missing, the compiler
reports an error, vvp ends with a non-zero code, or the log is not exactly a
list of checks followed by the three summary lines. A summary that disagrees
with the checks above it, a log with no `reset_outputs_known` check, and an
`unknown_outputs` figure that disagrees with that check are refused as well.
Failed checks are repeated on standard error.

The bench is declared in `signoff/cdc.toml` with `no_corners` and carries the
rows logic_failures and logic_unknown, each with a limit of 0.
`make logic-bench` runs it.

## 5 Results

The figures below come from `signoff sim signoff/cdc.toml logic --corner tt`
at commit 541114c, after `make logic` (the corner has no bearing on this
bench). The run took 1.7 s of wall time and gave 254 checks, failures = 0 and
unknown_outputs = 0.

The counts of the linear sweep are listed in the table below.

| x | N | COUNT | N·ΔC/Cr |
|---|---|---|---|
| 0 | 64 | 0 | 0.267 |
| 0.3 | 64 | 8 | 8.495 |
| 0.5 | 64 | 19 | 19.467 |
| 0.75 | 64 | 58 | 57.867 |
| 0 | 1024 | 4 | 4.267 |
| 0.3 | 1024 | 136 | 135.924 |
| 0.5 | 1024 | 311 | 311.467 |
| 0.75 | 1024 | 926 | 925.867 |
| 0.85 | 64 | 64, OVR | over range |
| 0.85 | 1024 | 1023, OVR | over range |

The 64-cycle count of 58 at x = 0.75 (ΔC/Cr = 0.904) agrees with the model's
known answer of 58 at ΔC/Cr = 0.899.

The counts of the LIN sweep in the same run are listed in the table below.

| x | N | COUNT | LIN balance |
|---|---|---|---|
| 0 | 64 | 0 | 0.000 |
| 0.3 | 64 | 23 | 22.974 |
| 0.5 | 64 | 39 | 38.539 |
| 0.75 | 64 | 58 | 57.946 |
| 0 | 1024 | 16 | 15.651 |
| 0.3 | 1024 | 381 | 381.167 |
| 0.5 | 1024 | 624 | 624.166 |
| 0.75 | 1024 | 927 | 927.154 |
| 0.9 | 64 | 64, OVR | over range |
| 0.9 | 1024 | 1023, OVR | over range |

At x = 0 and N = 64 the LIN balance is held at its floor, because the
first-cycle Ch step (1.2 pC) outweighs 64 cycles of ΔC = +10 fF.

## 6 Planted fault

The patch `tests/faults/cdc_ctrl_mode_live.patch` makes the end of a
conversion read MODE64 as it stands instead of the mode captured with START.
The transistor benches hold MODE64 at a DC level, so only the logic bench can
see this slip. Applied with `git apply` to a copy of commit 541114c and run
with the same command, the bench gave 251 checks, failures = 3 and
unknown_outputs = 0. The checks that failed were `mode_to_1024_done` (no DONE
in the 68 falling edges waited after MODE64 changed), `mode_to_64_balance`
(COUNT 58 against 925.867) and `mode_to_64_sequence` (DONE after 65 edges and
65 integrations). The [[fault]] entry `cdc_ctrl_mode_live` expects it to fail
logic_failures.

The same slip for LIN, in which CR_EN and LIN_EN are gated by LIN as it
stands instead of the captured mode, is held by a test in
`tests/test_logic_bench.py`. Made by hand on a copy of commit 541114c and run
with the same command, it gave 254 checks, failures = 5 and
unknown_outputs = 0. The checks that failed were `lin_to_linear_balance`
(COUNT 22 against 38.539), `lin_to_linear_sequence` (55 enable slips),
`linear_to_lin_balance` (COUNT 621 against 311.467), `linear_to_lin_sequence`
(1015 enable slips) and `reference_enables` (2140 samples).

Other slips were tried by hand on scratch copies of `logic/cdc_ctrl.sv`,
compiled and run with the bench of commit d2909d2 through the runner's own
compile and parse. That bench had 144 checks and no LIN cases, and these slips
were not run again with the LIN cases. The copies are not kept in the
project. The results are listed in the table below.

| Slip | failures | unknown_outputs | First failed checks |
|---|---|---|---|
| the masked first decision counted | 3 | 0 | masked_first_64_count, masked_first_1024_count |
| OVR only from the 1024-cycle overflow | 3 | 0 | overrange64_ovr, reset_before_ovr |
| OVR never cleared by an in-range conversion | 10 | 0 | after_overrange64_ovr, after_overrange1024_ovr |
| COUNT not clamped at 1023 | 2 | 0 | overrange1024_count, overrange1024_full_scale |
| START obeyed while a conversion runs | 1 | 0 | start_held_done |
| DONE not cleared by START | 102 | 0 | conv64_x030_start and most conversion checks |
| COUNT ungated by RST_N | 2 | 1 | reset_values, reset_outputs_known |
| COUNT register not reset | 3 | 1 | reset_release, reset_mid_release, reset_outputs_known |
| sequencer reset on the clock only | 2 | 6 | reset_release, reset_outputs_known |

## 7 Scope

The logic runs with zero delay, so the bench checks the sequence and the
count, not timing. The release of RST_N is checked only for the outputs
staying at their reset values. The number of edges that the reset
synchroniser takes before START is obeyed is not checked, and the bench waits
three falling edges after a release, as the model conversions do. The trim
codes stay at 39 (TRIM) and 27 (TRIMA) throughout, and the LIN balance is
checked with nominal values only, since q_d and every error term are 0. LIN
and MODE64 never change on a clock edge. START is always held for at least
one falling edge.
