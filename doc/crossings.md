# Block benches at the crossings

## 1 Crossings

The CI corners hold process, supply and temperature together (ss at 2.7 V,
ff at 3.6 V, passives with the process). The ranges of the specification also
allow the four crossings below, which `make -j2 crossings` runs outside CI
through bench/crossings.toml. That configuration includes signoff/cdc.toml,
so every block and the drawn integrator (extracted) are those of the
sign-off.

| Crossing | MOS | VDDA | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| x_ss_cold_high | ss | 3.6 V | -40 C | wcs | 1.08 V |
| x_ff_hot_low | ff | 2.7 V | 125 C | bcs | 1.32 V |
| x_ss_bcs | ss | 2.7 V | 125 C | bcs | 1.08 V |
| x_ff_wcs | ff | 3.6 V | -40 C | wcs | 1.32 V |

## 2 Results

Each block's shortest bench was run once at each crossing. startup,
ota_sh_ac, clockgen_tb, levelshift_tb and retime_tb ran with the blocks of
commit 5b22770, which are unchanged at commit d6324ae, and loop_sh, loop_int
and ota_int_ac ran at commit d6324ae. comparator_tb ran with its bench of
commit f80dd78, which biases the comparator from the bias block
(`signoff sim bench/crossings.toml comparator_tb --corner CORNER`). The table
lists the figures that carry a row or a budget.

| Figure | Limit or budget | x_ss_cold_high | x_ff_hot_low | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| startup time_us (row startup) | at most 20 | 0 | 0 | 0 | 0 |
| loop_sh pm_deg (row pm_sh) | at least 55 | 76.8 | 79.1 | 80.2 | 76.6 |
| loop_int pm_deg (row pm_int) | at least 55 | 66.9 | 66.4 | 66.7 | 67.0 |
| bias output (uA) | | 3.75 | 7.14 | 7.34 | 3.65 |
| A1 tail (uA) | at least 65 | 74.8 | 141.7 | 145.7 | 72.6 |
| A2 gain at 0.75 V out (dB) | at least 75 | 82.6 | 74.2 | 70.3 | 82.4 |
| clock gap (ns) | at least 5 | 9.8 | 16.0 | 19.3 | 8.0 |
| level shifter rise and fall (ns) | | 1.2, 1.7 | 1.5, 0.7 | 2.0, 1.5 | 0.8, 0.6 |
| retiming latch, Q rise (ns) | | 0.47 | 0.65 | 0.82 | 0.37 |
| comparator decision (ns) | under 50 | 1.23 | 1.84 | 2.37 | 0.93 |
| comparator offset, nominal (mV) | | 0.053 | 0.020 | 0.008 | 0.078 |
| comparator current (uA) | | 11.7 | 21.8 | 22.3 | 11.5 |

## 3 Findings

Every row holds at every crossing, and every bench runs to its end there.
One case does not work as planned.

- A2's gain at 0.75 V out falls to 74.2 dB (x_ff_hot_low) and 70.3 dB
  (x_ss_bcs). Hot, the bias gives 7.1 to 7.3 uA in place of 5 uA, A2's tail
  doubles and its output stage leaves less headroom at the low end of the
  swing. The 75 dB is a budget of the INL row, which the model judges. The
  model takes A2's leak from its gain near VREF, and a run of the model on
  the ss_cold block figures with six times that leak gave an INL of 1.13
  against 0.81 (the real-number model's document, section 3), so the row
  keeps its margin at this gain.

The bias current rises by 45 % at 125 C, so A1 draws about 217 uA and A2
about 181 uA at the hot crossings. The supply row is judged at tt only.

comparator_tb first stopped with "Timestep too small" at x_ss_cold_high,
x_ff_hot_low and x_ff_wcs. The stops were failed Newton attempts on the
latch edges of the offset comparator (design note "Comparator bench:
timestep too small at the crossings"). At x_ff_wcs neither the bias block in
place of the ideal bias sinks nor trtol 1 with a 5 ns step bound carried the
bench alone. With both, the bench runs to its end at every crossing. The
comparator decides within 2.4 ns at worst (x_ss_bcs), against its 50 ns
budget. At the CI corners the same bench of commit f80dd78
(`signoff sim signoff/cdc.toml comparator_tb --corner CORNER`) gives the
figures below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comparator decision (ns) | 1.33 | 2.35 | 1.64 | 0.93 |
| comparator offset, nominal (mV) | 0.042 | 0.012 | 0.022 | -0.040 |
| comparator current (uA) | 15.4 | 17.0 | 11.4 | 15.1 |

The offset is that of the nominal part, read on ramps of 0.2 mV a strobe.
The current is drawn from the comparator's own supply and includes its bias
diode.
