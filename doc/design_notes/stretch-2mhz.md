# Stretch clock: 64-cycle count at 2 MHz

## 1 Failure

The stretch row count64_2mhz (the 64-cycle count within 1 of 64·ΔC/Cr with a
2 MHz clock) misses at every corner. The clean-clone CI run of commit
d4d9207, whose figures the README lists, gave errors of 8.98 counts at tt,
13.58 at ss_hot, 52.58 at ss_cold and 5.34 at ff_cold, all at x = 0.75. At
ss_cold the conversion at x = 0.75 counts 0 in place of 52. At 1 MHz count64
holds with a worst error of 0.65.

## 2 Testbench

The stretch testbench (bench/stretch.sp, no row) is the whole converter with
the control logic and the finger-merged extraction of the integrator, as in
conv64. It starts one conversion at x = 0.75 and stops after six cycles,
which takes about 2.5 minutes of one core. Its post script reads the figures
below.

| Figure | Definition |
|---|---|
| phase-end levels | SNS, OUT1, T and A2's output against VREF, 1 ns before the CLK edge that ends the phase |
| A1 charge | CH times the change of OUT1 − T over the phase, against C(x)·Vr |
| net charge | Ci times the change of A2's output over the cycle, against (C(x) − Cc − d·Cr − h·Ch)·Vr with the decision d and Ch enable h of that phi1 |
| A1 output current | drain current of the PMOS output cascode less that of the NMOS one, time-averaged while SNS is more than 50 mV from VREF |
| slew time | from the CLK edge that opens the phase to the last moment SNS is more than 50 mV from VREF |

A mean net error δq a cycle shifts the fractional count by 64·δq/(Cr·Vr).
The testbench predicts the conversions of the CI run closely, as the
following table shows.

| Corner, clock | Mean net error (fC) | Predicted shift at x = 0.75 | conv64 in CI, fractional count less 64·ΔC/Cr |
|---|---|---|---|
| ss_cold, 1 MHz | −12.5 | −0.30 | −0.28 |
| tt, 2 MHz | −331 | −8.8 | −8.9 |

## 3 Cause

Every figure in this section comes from `signoff sim signoff/cdc.toml
stretch --corner C --at fclk=F`, with the deck of commit 7e9d716 (circuits
as in acbea04) and the figures read by scripts/phase_ends.py of commit
35417b0 over the same run folders. The levels are those of cycle 6, in mV
against VREF, and the charges are the worst or the mean over cycles 2 to 6.

| Figure | ss_cold, 1 MHz | ss_cold, 2 MHz | tt, 2 MHz |
|---|---|---|---|
| end of phi2: SNS | −0.0 | −66.0 | −4.7 |
| end of phi2: OUT1 | 788.2 | 588.8 | 853.2 |
| end of phi2: T | 0.0 | 39.4 | 6.4 |
| end of phi1: SNS | 0.1 | 50.7 | 2.4 |
| end of phi1: T | −0.6 | −63.5 | −19.2 |
| A1 charge error, worst phase (fC) | −3.7 | −2049 | −206 |
| net charge error, mean (fC) | −12.5 | −2594 | −331 |
| decisions, cycles 1 to 6 | 0 1 1 0 1 1 | all 0 | 0 1 0 1 1 1 |
| A1 output current, phi2 and phi1 (µA) | 33.9, 34.5 | 28.4, 29.3 | 46.3, 47.1 |
| slew time, phi2 and phi1 (ns) | 241, 244 | 249, 249 | 173, 179 |

The mechanism that the design review gives in row G3 holds in these runs. At
ss_cold and 2 MHz SNS is still 66 mV below VREF at the end of phi2, OUT1
reaches 589 mV against 788 mV settled, and T sits 39 mV above VREF because
CH's slewing current flows through the phi2 T switch. At the end of phi1 SNS
is 51 mV high and T 64 mV low. A1 delivers about 2.4 pC of the 4.16 pC that
C(x)·Vr asks for, so the net charge of cycles 4 to 6 lies between +7 and
−127 fC where +2168 fC is owed with the decision clear. A2's output is 84 mV
below VREF after cycle 1 and 286 mV below after cycle 6, and every decision
is 0.

The time goes to A1's slew. SNS is more than 50 mV from VREF for the whole
of both phases at ss_cold, and A1's output current is 28 to 29 µA although
its tail carries 73 µA there. Each folding sink carries half the tail plus
17.5 µA at tt (13.5/20 of the tail), so when the input pair is driven hard
the sink on the conducting side cannot take the whole tail. The tail node
then rises until the other input device conducts again, and the output
current is only 2·Isink − Itail. An earlier version of the testbench (commit
8e34ea8), which also saved the drain currents of the input pair, read 20 µA
and 53 µA for them in phi2 of cycle 6 at ss_cold and 2 MHz. At 1 MHz the
same slew ends after 241 to 244 ns, and the remaining 230 ns settle the
charge to 4 fC.

The phi1 start transient is short beside this. EXC rises, A1's reset closes
and T joins S within the first 20 ns of phi1, and in the run of commit
8e34ea8 the sensor charge lifted OUT1 to 1.12 V and T to 0.43 V above VREF
at ss_cold. The kick does not change the charge that A1 must sink, which is
2·C(x)·Vr (8.3 pC at x = 0.75) in either phase whatever the order of EXC,
the reset and T, because it is set by the sensor, Cf and CH at the start and
end of the phase.

No bench-side cause was found. VREF dips by 129 mV at ss_cold when EXC
charges the sensor and its pad at the start of phi1 and is back within 5 mV
after 6 ns. While A1 slews, the current through the 100 Ω source holds VREF
about 2 mV high in phi2 and up to 2.4 mV low in phi1. Every level above is
read against VREF, and these shifts move the switched charges by a few fC at
most.

At tt and 2 MHz A1 slews for 173 to 179 ns and its charge still falls short
by 186 to 206 fC a phase, while T is 19 mV low at the end of phi1, where A2
and the T switch are still settling. A mean net error of −331 fC a cycle is
about 9 counts in 64 cycles.

## 4 Mend attempts

Three attempts raised A1's slew current within the supply limit by giving
the folding sinks at least the tail current. Each has its own record
("count64_2mhz, attempt 1" to "attempt 3"), and the table below sums them
up. A1's supply current comes from `signoff sim signoff/cdc.toml ota_sh_ac
--corner tt`, and the other figures from the stretch testbench at ss_cold
and 2 MHz.

| Attempt | A1 change, in units of A1's bias current | A1 supply at tt (µA) | A1 output current (µA) | A1 charge error, cycles 4 to 6 (fC) | Net error, mean (fC) |
|---|---|---|---|---|---|
| none | tail 20, sinks 13.5 | 148.1 | 28.4 | −1611 to −1964 | −2594 |
| 1 | tail 15, sinks 16, PMOS mirror 72 µm | 172.2 | 48.5 | −324 to −412 | −907 |
| 2 | tail 16, sinks 16.5, PMOS mirror 75 µm | 177.1 | 51.6 | −270 to −358 | −826 |
| 3 | tail 16, sinks 16, PMOS mirror 72 µm, input pair 240 µm | 172.3 | 53.3 | −228 to −310 | −779 |

Each attempt made the decisions alternate again, but A1 still fell 228 to
412 fC short of C(x)·Vr in every phase of cycles 4 to 6, against the few fC
that the row needs. No attempt was run as a 64-cycle conversion, and every
circuit change was reverted. Attempt 1 also improved the 1 MHz case at
ss_cold (A1 error −2.1 against −3.7 fC, net error −8.3 against −12.5 fC) for
24 µA more in A1 at tt.

The attempts concluded that the stretch row stays unmet within 350 µA. That conclusion was an inference about class-A amplifiers, and section 7 shows that it does not hold for a class-AB A1. With attempt 1, about 80 ns of
each 250 ns phase remain once A1 stops slewing. Fitted by hand to the
waveforms of its runs, SNS settles in phi2 with a time constant of 38 ns at
tt and 48 ns at ss_cold, and T settles in phi1 (A2's loop and the T switch)
with 45 ns at tt and 67 ns at ss_cold. The row needs the net charge of a
cycle within about 16 fC (0.4 count in 64 cycles), some three more time
constants in each phase than these leave. By this hand estimate the
amplifiers would have to settle about three times faster, or A1 would need
about twice the slew current of attempt 1 as well as faster settling. Either
costs far more than the 9 µA left under the supply limit, and A2 is part of
the drawn integrator.

## 5 Highest clock

The table below gives the mean net charge error a cycle at x = 0.75 from the
stretch testbench at lower clocks, with the shift of the fractional count
that it predicts. The count was not measured at these clocks. These figures
are estimates from six-cycle runs, and they take the count to hold where the
predicted shift stays within 0.4 count, which leaves 0.6 for quantization.

| Corner | Clock (MHz) | Mean net error (fC) | Predicted shift (counts) |
|---|---|---|---|
| ss_cold | 1.0 | −12.5 | −0.30 |
| ss_cold | 1.1 | −25.9 | −0.63 |
| ss_cold | 1.25 | −71.6 | −1.74 |
| tt | 1.0 | −5.6 | −0.15 |
| tt | 1.25 | −14.1 | −0.37 |
| tt | 1.5 | −48.9 | −1.30 |
| tt | 2.0 | −331 | −8.8 |

The highest clock at which count64 is estimated to hold is about 1.0 MHz at
ss_cold, with no margin above it, and about 1.25 MHz at tt. These estimates belong to the folded-cascode A1 and are superseded by section 7.

## 6 Measurement trap

The first version of the testbench compared levels in its control block
with `let d = v > 0.5`. ngspice reads the `>` there as a redirection, writes
the result to a file named 0.5 and assigns the raw level, so the decisions
and the owed charges came out wrong without an error. The comparisons now
sit in the post script.

## 7 Class-AB A1 and faster integrator

Three changes remove the causes of section 3. A1 became a class-AB
current-mirror OTA with an adaptive tail, which sources 117 µA and sinks
166 µA while slewing at ss_cold (design note "Charge amplifier A1: class-AB
current-mirror OTA"). A2 was resized for a faster phi1 loop (design note
"A2 crossover in phi1 for the 2 MHz clock"). The T switches were widened to
9 µm so that T follows A1 within the phase (design note "T switches at
2 MHz"). The benches also start a conversion 8 µs after power-up at either
clock, because the gate rail was still rising at the 6.5 µs start of the
2 MHz runs (design note "Gate rail still rising when a 2 MHz conversion
starts").

The table below compares the stretch testbench at 2 MHz (x = 0.75, mean net
charge error over cycles 2 to 6, predicted shift of the fractional count
over 64 cycles) before and after. The runs after the change are those of
the T switch note at 9 µm (ss_cold, ff_cold) and 10 µm (tt, ss_hot).

| Corner | Net error before (fC) | Net error after (fC) | Predicted shift after (counts) |
|---|---|---|---|
| tt | −331 | −10.5 | −0.28 |
| ss_hot | | −17.9 | −0.48 |
| ss_cold | −2594 | −18.5 | −0.49 |
| ff_cold | | −6.0 | −0.16 |

The 64-cycle conversions of conv64 at 2 MHz then met the stretch row at
ff_cold (error 0.45 counts, fractional counts 0.28, 21.57 and 64.16 at the
three x, against 0.27, 21.57 and 64.16 at 1 MHz in the same run) before CI
was run. In the clean-clone CI run of commit 1306211 conv64 at 2 MHz met
the row at every corner, with the same counts as at 1 MHz and a worst
error of 0.65 count (datasheet, section 12).

