# Block figures of the model

## 1 Measurement

The real-number model takes its parameters from transistor runs at the same
corner. bench/scripts/blocks.py makes them from the corner's header and netlist
(the integrator extracted under sign-off) and writes blocks.json in its run
folder. `measure(folder, environment, drift)` returns the same figures to the
scripts that import it, and the bench `blocks` of signoff/cdc.toml (no row,
`make blocks CORNER=tt`) prints them. The decks run side by side, at most
three ngspice processes at a time.

The charges come from the signal path of bench/common/signal_path.sp (bias,
gate rail, clock generator, sample/hold, integrator and comparator as A2's
load), which the steps testbench also uses. Each point is one integration
after a reset cycle: the reset opens early in phi2, the sensor of that point
was switched in during the reset phi1 before, and the step is A2's output
held at 0.9 of phi2 after the integration less the same read before it, as
bench/scripts/steps.py reads it. A2 therefore stays within VREF ± 0.23 V. The
charge a cycle is Ci times that step.

The table below lists the figures of blocks.json, all in SI units.

| Key | Figure | Source |
|---|---|---|
| corner, vdd, temp | corner name, VDDA, temperature | environment |
| vref | VREF at the operating point of the follower deck | follower |
| ci, cr, cc, ch | 24, 6, 4 and 3 array units | kit's cap_carea at the corner, rule of bench/common/values.sp |
| ctrim | one 10 fF trim unit | as above |
| code | trim code that the converter benches apply | as above |
| ct | T node capacitance: CH, Cc with the trim, Cr, Ch, Cα and its whole trim array | as above, CH from its 16.28 um units |
| calpha, ctrima, codea | Cα's two units, one Cα trim unit, and the Cα trim code that the converter benches apply | as for cc and ctrim |
| lin_x, q_lin | charge that a LIN decision of 1 adds at x = 0.2 and 0.75 | Ci (step with LIN_EN and the decision set less the step before it at the same x) |
| a_ch | share of A1's charge that still reaches S in a LIN decision of 1 (CHa/CH as delivered) | one plus the slope of q_lin against q_a1 |
| q_d | charge of a LIN decision of 1 besides −(1 − a_ch) q_a1 and Cα Vr (TB's injection, A2's offset on CHb) | q_lin less those two |
| x, q_a1 | A1's delivered charge at x = 0, 0.2, 0.4, 0.6, 0.65, 0.7, 0.75 | Ci (step at x less step with no sensor), Cr and Ch off |
| q_cr | charge that one Cr decision removes | Ci (step at x = 0.75 less the next step at x = 0.75 with the decision set) |
| q_ch | charge that the first-cycle Ch removes | Ci (step at x = 0 less the step at x = 0 with CH_EN set) |
| q_zero | zero-input charge a cycle (injection and A2's offset) | Ci times the step with no sensor, plus (Cc + code Ctrim) VREF |
| leak | l_A2 in v[k] = v[k-1] (1 - l_A2) + q_net/Ci | C_T / (Ci A), A from the follower deck |
| vos_cmp | comparator offset, A2's output against VREF | comparator deck |
| zero | q_zero at each supply and temperature point | drift only |
| offsets | A2's offset (OUT - VREF, A2 as a follower) for seed 0 (nominal) and seeds 1 to 5 at each point | drift only |

With these figures the model reproduces the measured net charge of every
point exactly: Ci times a step is q_a1(x) − (Cc + code Ctrim) VREF −
d q_cr − h q_ch + q_zero.

## 2 Decks

The following decks are run at each corner. The four signal-path decks of the
drift set and the five seed decks are added when drift is set.

| Deck | Circuit | Content |
|---|---|---|
| path1 | signal path | no sensor, x = 0, x = 0.2 then x = 0.2 with a LIN decision of 1, x = 0.4, x = 0 with Ch |
| path2 | signal path | x = 0.6, 0.65 and 0.7, x = 0.75 then x = 0.75 with Cr, then x = 0.75 with a LIN decision of 1 |
| follower | bias, gate rail, integrator in phi2 with its reset closed, comparator input | operating point at each point, AC at 10 Hz, array values |
| comparator | bias, gate rail, integrator as above with its VREF pin ramped, comparator | 4 MHz strobe, ramp of ±3 mV each way in 0.5 mV steps |
| zero_V_T | signal path at VDDA V and temperature T | no sensor |
| seedN | follower with the MOS mismatch sections and `.option seed=N` | operating point at each point |

The supply and temperature points are 2.7 and 3.6 V by −40 and 125 C, 3.3 V
at 27 C, and the corner's own point. A seed deck changes VDDA and temperature
between operating points without a reset, so each sample keeps one draw at
every point.

A2's gain A is the ratio of its output to its summing node S at 10 Hz, with
the loop broken by a source between OUT and CIO. It is taken with the output
at VREF plus A2's offset, not at the ends of the 0.75 to 1.25 V swing. At the
end of phi1, T holds C_T (v − VREF)/A, which returns to VREF in phi2, so
l_A2 = C_T / (Ci A).

The comparator offset is the mean of the inputs at which the decisions
switch on the up and on the down ramp, each the midpoint between two strobes,
so its resolution is 0.25 mV. A ramp that does not switch exactly once fails
the run. A decision of 1 that the Cr step needs, or a sensor switch that does
not close, shows as a charge more than 5 % from its capacitor's, which also
fails the run.

## 3 Results

The table below predates the LIN mode (CH split, TB switches and Cα in
the integrator) and the grounding of weak couplings in the extraction. The
block figures of the current circuits are printed by the model bench at
every corner in CI, and the LIN figures at the four corners are given in
`doc/calibration.md` and the datasheet.

The figures below were made with `signoff sim signoff/cdc.toml blocks
--corner C` on the extracted integrator, with drift set. The rows A and leak
and A2's offsets are those of the A2 sizes of f932b63 with the layout of
b31e2b4. The blocks bench gave them at ss_hot and ss_cold, and the model
bench, which runs the same decks, at tt and ff_cold. The other figures are
of the earlier A2.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vref | 1.00025 V | 1.00028 V | 1.00019 V | 1.00024 V |
| ci | 9.6049 pF | 10.5544 pF | 10.5544 pF | 8.6555 pF |
| cr | 2.40123 pF | 2.63859 pF | 2.63859 pF | 2.16386 pF |
| cc | 1.60282 pF | 1.76106 pF | 1.76106 pF | 1.44458 pF |
| ctrim | 10.606 fF | 11.566 fF | 11.566 fF | 9.646 fF |
| ch | 1.20062 pF | 1.31929 pF | 1.31929 pF | 1.08193 pF |
| ct | 10.388 pF | 11.229 pF | 11.229 pF | 9.555 pF |
| code | 36 | 20 | 20 | 56 |
| q_cr | 2.40310 pC | 2.63958 pC | 2.64038 pC | 2.16638 pC |
| q_ch | 1.19839 pC | 1.31639 pC | 1.31681 pC | 1.07976 pC |
| q_zero | −3.765 fC | −2.135 fC | −2.505 fC | −2.219 fC |
| A (printed as a2_gain) | 20756 | 20811 | 18358 | 18143 |
| leak | 5.211e−5 | 5.113e−5 | 5.795e−5 | 6.085e−5 |
| vos_cmp | −0.188 mV | 0.011 mV | −0.148 mV | −0.137 mV |

A1's delivered charge q_a1 in femtocoulombs follows, with its difference
from C(x) VREF in parentheses.

| x | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 1999.69 (−0.81) | 1996.69 (−3.87) | 1999.05 (−1.33) | 2000.36 (−0.12) |
| 0.2 | 2179.77 (−0.78) | 2176.36 (−4.25) | 2179.16 (−1.25) | 2180.43 (−0.09) |
| 0.4 | 2479.72 (−0.90) | 2475.71 (−4.98) | 2478.86 (−1.61) | 2480.79 (+0.19) |
| 0.6 | 3080.08 (−0.69) | 3074.36 (−6.50) | 3077.77 (−2.81) | 3081.16 (+0.42) |
| 0.65 | 3337.06 (−0.92) | 3330.75 (−7.32) | 3334.23 (−3.54) | 3338.37 (+0.43) |
| 0.7 | 3679.93 (−0.99) | 3672.52 (−8.51) | 3675.44 (−5.26) | 3681.33 (+0.45) |
| 0.75 | 4160.44 (−0.60) | 4151.10 (−10.07) | 4152.00 (−8.79) | 4162.44 (+1.44) |

The zero-input charge at the supply and temperature points is given below.
The two ss corners share their process and capacitor corner, so they agree
at every point.

| VDDA, temperature | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 3.3 V, 27 C | −3.765 fC | −2.613 fC | −2.613 fC | −3.498 fC |
| 2.7 V, −40 C | −3.582 fC | −2.506 fC | −2.505 fC | −3.281 fC |
| 2.7 V, 125 C | −4.086 fC | −2.135 fC | −2.135 fC | −3.968 fC |
| 3.6 V, −40 C | −2.532 fC | −1.575 fC | −1.575 fC | −2.219 fC |
| 3.6 V, 125 C | −3.869 fC | −2.278 fC | −2.278 fC | −3.717 fC |

A2's offset at tt in microvolts follows for the nominal device (seed 0) and
the five mismatch samples. At the other corners each sample lies within
133 uV of these.

| Seed | 3.3 V 27 C | 2.7 V −40 C | 2.7 V 125 C | 3.6 V −40 C | 3.6 V 125 C |
|---|---|---|---|---|---|
| 0 | 65.7 | 42.3 | 41.3 | 102.7 | 86.8 |
| 1 | −209.8 | −214.8 | −287.6 | −151.1 | −241.9 |
| 2 | −71.1 | −83.1 | −157.4 | −20.8 | −114.6 |
| 3 | −244.0 | −268.4 | −263.6 | −209.2 | −219.5 |
| 4 | 500.2 | 443.0 | 516.1 | 501.8 | 561.1 |
| 5 | 221.4 | 246.0 | 95.3 | 295.6 | 133.1 |

## 4 Cost and accuracy

At tt the nominal set (`python3 bench/scripts/blocks.py --nominal`) took 70 s of
wall time and 153 s of CPU. The whole set with drift took 94 to 103 s of
wall time and 263 to 298 s of CPU at each of the four corners (signoff's
run included). The two path decks dominate, at about 55 s each at tt.

The decks run at the configuration's reltol of 1e-3. Run again at 1e-4 at tt,
the path decks took twice as long and gave the same q_zero to 1 aC and q_cr
and q_ch within 0.06 fC, while q_a1 at x = 0.6 to 0.75 moved by 0.3 to
0.5 fC, about 0.2 of a count of 1024. The follower decks run at reltol 1e-6
and vntol 1e-8, at no cost that matters.
