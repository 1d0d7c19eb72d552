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

The ports are listed in the table below. Every real is in SI units.

| Port | Direction | Meaning |
|---|---|---|
| clk, int_rst, cr_en, ch_en | in | clock and the three enables of cdc_ctrl |
| trim[5:0] | in | trim code |
| dec | out | comparator decision, held from one falling edge to the next |
| v | out (real) | integrator output above VREF |
| x | in (real) | sensor position |
| vref, ch_over_cf | in (real) | Vr and CH/Cf |
| x_point, e_a1, q_res | in (real arrays) | A1 table, POINTS entries |
| cc, ctrim, cr, ch, ci, ct | in (real) | capacitors, C_T being the capacitance on T |
| q_inj, vos2 | in (real) | zero charge a cycle and A2's offset added on top of it |
| leak, vos_cmp | in (real) | l_A2 and the comparator's offset |

`model/conversions.sv` runs cdc_ctrl and the model together in Icarus. It
reads a job file of the parameters and a list of conversions, starts each
conversion with START, waits for DONE, and writes the count, OVR, d[N] and
v[N] of each. `bench/scripts/model.py` writes the job file from the block
figures of `bench/scripts/blocks.py`, runs Icarus once for the whole list and
returns the count, OVR and fractional count

    N ΔC/Cr ≈ m − d[N] + 0.5 + v[N] Ci / (Cr Vr)

of each conversion. The fractional count is not clamped at 0.

The block benches give A1's delivered charge a cycle at each x, which already
holds CH/Cf. The model therefore takes CH/Cf as one, e_A1 as the relative
shortfall at x = 0 (where the phi1 residue is least) at every x, and q_res as
the rest of the measured charge at each x. Cr Vr and Ch Vr are the measured
charges of one decision and of the first-cycle half step.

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

The INL sweep holds 65 points from 0 to 0.75 and points every 0.0025 from
0.6 to 0.75, where A1's residue bends. Points above 0.75 are run only to find
the onset of over range, because the A1 table stops there. A seed's A2 offset
enters as C_T (Vos_seed − Vos_nominal) on top of the zero charge. The bench
exits with an error when a zero count is 0 at any point and seed, and when a
simulation or a figure is missing.

Every part is trimmed from its own pins, so each seed gets the trim code of
its own zero charge. With the nominal code, A2's offset mismatch of up to
1.5 mV moves the zero count by about 6 counts and some seeds read 0
(see the design note on the trim of each part).

## 3 Results

The figures below were printed by `signoff sim signoff/cdc.toml model
--corner C` on the extracted integrator. The pressure row is judged at tt
only. At ss the linearization's fixed 1.2 meets a Cr of 1.1 times its value,
which sets the 3.3 %FS there.

| Figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| trim_code | 36 | 19 | 19 |
| zero_count | 5 | 5 | 6 |
| zero_least_count | 4 | 3 | 3 |
| zero_least_count_nominal_code | 0 | 0 | 0 |
| zero_drift_counts | 1.206 | 0.864 | 0.863 |
| inl_counts | 0.564 | 0.562 | 0.809 |
| ovr_x | 0.7686 | 0.7852 | 0.7853 |
| pressure_error_pct | 0.278 | 3.255 | 3.255 |

At ff_cold, after the follower decks were made to start A2's loop at VREF
(design note on the follower's operating point), the same command printed
trim_code 56, zero_count 6, zero_least_count 3, zero_drift_counts 1.425,
inl_counts 0.609 and ovr_x 0.7492, the onset of over range that the cap bcs
corner sets.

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

`software/linearize.py` turns a count into a position with the stored zero
count, r = 1.2 (m − m0)/2^n and x = r/(1 − α + r). The pressure error is the
largest abs(x_est − x) over 64 or more points from 0 to 0.75, both ends
included, in percent of the full scale of 0.75. The counts must be whole, so
quantization is part of the figure. With quantization alone the error is
0.204 %FS on 64 evenly spaced points, worst at x = 1/42.
