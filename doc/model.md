# Real-number model of the converter

## 1 Model

`model/cdc_model.sv` steps once a clock cycle. On the rising edge of CLK
(the start of phi1) it integrates one cycle's net charge, and on the falling
edge (the start of phi2) it compares the state with the comparator's offset.
The charge a cycle is

    q_in(x)  = CH/Cf · C(x) · Vr · (1 − e_A1(x)) + q_res(x)
    q_net[k] = q_in − (Cc + code · Ctrim) · Vr − d[k−1] · Cr · Vr − h[k] · Ch · Vr + q_inj + C_T · Vos2
    v[k]     = v[k−1] · (1 − l_A2) + q_net[k] / Ci
    d[k]     = v[k] > Vos_cmp

with C(x) = C0 (1 − αx)/(1 − x), C0 = 2 pF and α = 0.64. The control logic
drives the enables, so d[0] is masked by CR_EN and h[k] is CH_EN, which is
high in the first integration only. The enables are read on the rising edge,
as the retiming latches of the VDDA domain hold them through phi1. e_A1 and
q_res are tables over x, interpolated linearly and extended past the last
point with the end segment.

In LIN mode the logic raises LIN_EN in place of CR_EN, so Cr is idle, and a
decision of 1 changes the charge of the next integration by

    q_lin[k] = d[k−1] · (−(1 − a_ch) · q_in + (Cα + codea · Ctrima) · Vr + q_d)

where a_ch is CHa/CH as delivered (2/12 by design), Cα is the fixed part of
the LIN reference capacitor, codea the TRIMA code and q_d the rest of the
charge that comes only with such a decision (TB's injection and A2's offset
on CHb). The first-cycle Ch step is the same as in the linear mode.

The ports are listed in the table below. Every real is in SI units.

| Port | Direction | Meaning |
|---|---|---|
| clk, int_rst, cr_en, ch_en, lin_en | in | clock and the four enables of cdc_ctrl |
| trim[5:0], trima[5:0] | in | Cc and Cα trim codes |
| dec | out | comparator decision, held from one falling edge to the next |
| v | out (real) | integrator output above VREF |
| x | in (real) | sensor position |
| vref, ch_over_cf | in (real) | Vr and CH/Cf |
| x_point, e_a1, q_res | in (real arrays) | A1 table, POINTS entries |
| cc, ctrim, cr, ch, ci, ct | in (real) | capacitors, C_T being the capacitance on T |
| q_inj, vos2 | in (real) | zero charge a cycle and A2's offset added on top of it |
| leak, vos_cmp | in (real) | l_A2 and the comparator's offset |
| a_ch, calpha, ctrima, q_d | in (real) | CHa/CH, Cα without its trim, one Cα trim step, and q_d |

`model/conversions.sv` runs cdc_ctrl and the model together in Icarus. It
reads a job file of the parameters and a list of conversions, starts each
conversion with START, waits for DONE, and writes the count, OVR, d[N] and
v[N] of each. A conversion gives x, the number of cycles, the Cc code, the
zero charge, A2's offset, LIN (0 or 1) and the TRIMA code. LIN drives
cdc_ctrl's own LIN input, captured with START, and the model takes the
logic's LIN_EN, so the model needs the control logic with its LIN port. `bench/scripts/model.py` writes the job file from the block
figures of `bench/scripts/blocks.py`, runs Icarus once for the whole list and
returns the count, OVR and fractional count

    N ΔC/Cr ≈ m − d[N] + 0.5 + v[N] Ci / (Cr Vr)

of each conversion. The fractional count is not clamped at 0. In LIN the
reference of a decision depends on x, so the fractional count is

    N q_0 / q_ref(x) ≈ m − d[N] + (Ch Vr + v[N] Ci) / q_ref(x)

with q_ref(x) = (1 − a_ch) q_in(x) − (Cα + codea · Ctrima) Vr − q_d and q_0
the charge of a cycle whose decision is 0. For ideal parts it is g N x
exactly, with g = 1.2.

The block benches give A1's delivered charge a cycle at each x, which already
holds CH/Cf. The model therefore takes CH/Cf as one, e_A1 as the relative
shortfall at x = 0 (where the phi1 residue is least) at every x, and q_res as
the rest of the measured charge at each x. Cr Vr and Ch Vr are the measured
charges of one decision and of the first-cycle half step.

The LIN figures come from two more integrations in the same signal-path
runs, a LIN decision of 1 after the first integration at x = 0.2 and at
x = 0.75 (the comparator decides 1 there, since the charge is 0.19 pC or
more). Each adds q_lin(x) to its group's first step. Its slope against A1's
charge at the two positions gives 1 − a_ch, and its rest gives
(Cα + codea · Ctrima) Vr + q_d. Cα (2 units) and Ctrima come from the kit's
capacitor parameters at the corner, like Cc and Ctrim, and codea is the
code of values.sp for g Cα = α C0. q_d is what remains. The bench fails when
a_ch is more than 10 % from 2/12 or q_d is more than a tenth of Cα Vr, as
after a decision of 0 in the LIN integration. The two integrations add one
cycle to each of the two runs.

## 2 Bench figures

The command bench `model` (`bench/scripts/model_bench.py`) runs the block
benches with drift at its corner and then the model over 1024 cycles, in two
Icarus runs that take about a second. The figures are listed in the table
below.

| Figure | Meaning |
|---|---|
| trim_code | code whose predicted zero count at 3.3 V and 27 C is nearest 5 (nominal device) |
| zero_predicted | that predicted count, N times the zero charge over Cr Vr |
| inl_counts | largest deviation of the count from its least-squares line against ΔC, x = 0 to 0.75 below over range |
| ovr_x | smallest x with OVR set, to 1e-4, or 1 when none up to x = 0.85 |
| zero_count | count at x = 0, 3.3 V and 27 C, the stored zero count m0 |
| zero_drift_counts | largest spread of the fractional zero count over the supply and temperature points, worst over the nominal device and five seeds |
| zero_least_count | least zero count over those points and seeds, each seed with its own trim code |
| zero_least_count_nominal_code | the same with the nominal code on every seed |
| pressure_error_pct | linearized pressure error with the corner's counts and m0 |
| a_ch, q_d | LIN block figures, passed through |
| cal_trim_code, cal_zero_count | Cc code and zero count that the calibration's search picks at the corner |
| pressure_cal_x, pressure_cal_count | calibration point of the linear mode's two-point form and its count |
| pressure_cal_pct | pressure error of the two-point form, over x = 0 to pressure_cal_x |
| lin_trima_code, lin_target | Cα code that the calibration picks, and the count that it aims at |
| lin_trima_saturated | 1 where no Cα code reaches the target and the trim stays at its end code (a part that the tester rejects on its LIN error), else 0 |
| lin_zero_first, lin_zero_count | LIN zero count before the Cα trim (code 27) and after it |
| lin_full_count | LIN count at full scale with the chosen code (m_fs) |
| lin_pressure_pct | LIN pressure error with the zero count read after the Cα trim |
| lin_pressure_zero_first_pct | the same with the zero count read before it |

The INL sweep holds 65 points from 0 to 0.75 and points every 0.0025 from
0.6 to 0.75, where A1's residue bends. Points above 0.75 are run only to find
the onset of over range, because the A1 table stops there. A seed's A2 offset
enters as C_T (Vos_seed − Vos_nominal) on top of the zero charge. C_T
holds CH, Cc with its selected trim units, Cr, Ch, and Cα with every unit of
its trim array, since all of them have their top plates on T. The bench
exits with an error when a zero count is 0 at any point and seed, and when a
simulation or a figure is missing.

The calibration figures are taken at the corner's own supply and
temperature with the nominal device, as a tester would take them, by the
product's search and formulas (the document "Calibration and
linearization"). Each step of a search is one model conversion of its own,
about 15 at tt, and each sweep (LIN over the 125 line and bend points to
0.75, and the linear mode again when the calibrated code differs from
trim_code) is one Icarus run. A Cα target that no code reaches leaves the
trim at its end code (lin_trima_saturated = 1), and the LIN figures are
those of that code, so that the part misses on its error. When a
calibration rejects the part (a Cc trim outside its window, or a LIN count
over range in the span), that mode's figures are left out, the others are
printed, and the bench exits with the reason.

Every part is trimmed from its own pins, so each seed gets the trim code of
its own zero charge. With the nominal code, A2's offset mismatch of up to
1.5 mV moves the zero count by about 6 counts and some seeds read 0
(see the design note on the trim of each part).

## 3 Results

The figures below were printed by `signoff sim signoff/cdc.toml model
--corner C` at commit f8da169, on the extracted integrator with TB and Cα.
At ss and ff the fixed gain of 1.2 meets a Cr of 1.1 and 0.9 times its
value, which sets pressure_error_pct there, and the two-point form takes
that out. At ff_cold the linear mode is calibrated at x = 0.7475, the
highest sweep point below the onset of over range.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim_code | 35 | 19 | 19 | 55 |
| zero_count | 6 | 3 | 3 | 7 |
| zero_least_count | 3 | 2 | 3 | 3 |
| zero_drift_counts | 1.564 | 1.405 | 1.400 | 1.780 |
| inl_counts | 0.543 | 0.520 | 0.503 | 0.508 |
| ovr_x | 0.7683 | 0.7852 | 0.7850 | 0.7490 |
| pressure_error_pct | 0.200 | 3.255 | 3.100 | 3.487 |
| a_ch | 0.16658 | 0.16658 | 0.16661 | 0.16659 |
| q_d (fC) | 4.57 | 4.39 | 3.90 | 4.54 |
| cal_trim_code, cal_zero_count | 35, 6 | 18, 7 | 19, 4 | 55, 7 |
| pressure_cal_x | 0.75 | 0.75 | 0.75 | 0.7475 |
| pressure_cal_count | 927 | 845 | 842 | 1016 |
| pressure_cal_pct | 0.207 | 0.259 | 0.186 | 0.153 |
| lin_trima_code | 25 | 16 | 16 | 35 |
| lin_zero_first, lin_zero_count | 24, 23 | 38, 30 | 19, 15 | 21, 24 |
| lin_full_count | 929 | 930 | 926 | 926 |
| lin_pressure_pct | 0.103 | 0.111 | 0.074 | 0.201 |
| lin_pressure_zero_first_pct | 0.142 | 0.897 | 0.460 | 0.331 |

With the planted slips applied to the tt block figures of commit 8cd9fcd in
a Python session, CH drawn with 11 units (A1's charges at 11/12 and
a_ch = 2/11) gave pressure_error_pct 2.985, pressure_cal_pct 0.330 and
lin_pressure_pct 1.019. CHa drawn with 3 units (a_ch = 0.25) left no Cα
code that reaches the LIN target (code 0 already read 961 against 929.85),
so the bench of that commit listed that failure and printed no
lin_pressure_pct. The calibration now leaves such a trim at its end code,
marked by lin_trima_saturated, and prints the LIN error at that code; in
the tests' made-up block figures a_ch = 0.25 gives code 0 and a
lin_pressure_pct above 1.5, and a_ch = 1/12 with Cα 40 fF low gives code 63
and above 1.5 as well.

The run at tt took 186 s of wall time and 362 s of CPU on two cores of a
shared machine, about 2.6 s of it in the model. The paragraphs below were
written for the integrator before LIN.

A2's leak is taken from its gain with the output near VREF. At the hot
crossings the gain falls to 70 dB with the output at 0.75 V (the crossings
record), about six times the leak. The ss_cold block figures above were run
through the model with the leak raised six and twelve times, from a Python
session on the same blocks.json: inl_counts went from 0.809 to 1.130 and
1.067, and zero_drift_counts from 0.863 to 0.864 and 0.868, so the rows keep
their margin at that gain.

With the planted CH slip (11 units) applied to a copy, the model command at
tt printed pressure_error_pct 2.985, inl_counts 0.573 and zero_drift_counts
1.243, so only the pressure row moves.

Each run took about 6 to 10 minutes of CPU time, almost all of it in the
block benches' ngspice runs (tt 363 s, ss_hot 395 s, ss_cold 612 s on a
shared machine).

## 4 Linearization

`software/linearize.py` turns a count into a position. The fixed form
takes the stored zero count, r = 1.2 (m − m0)/2^n and x = r/(1 − α + r).
The two-point form and LIN's x = 0.75 (m − m0)/(m_fs − m0) are given with
their calibration in the document "Calibration and linearization". The
pressure error is the largest abs(x_est − x) over 64 or more points from 0
to 0.75, both ends included, in percent of the full scale of 0.75. The
counts must be whole, so quantization is part of the figure. With quantization alone the error is
0.204 %FS on 64 evenly spaced points, worst at x = 1/42.
