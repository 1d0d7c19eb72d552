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
ota_sh_ac, comparator_tb, clockgen_tb, levelshift_tb and retime_tb ran with
the blocks of commit 5b22770, which are unchanged at commit d6324ae, and
loop_sh, loop_int and ota_int_ac ran at commit d6324ae. The table lists the
figures that carry a row or a budget.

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
| comparator decision (ns) | under 50 | stopped | stopped | 2.3 | stopped |

## 3 Findings

Every row holds at every crossing. Two cases do not work as planned.

- comparator_tb stops with "Timestep too small ... trouble with node ib1" at
  x_ss_cold_high (3.9 us), x_ff_hot_low (0.50 us) and x_ff_wcs (0.40 us),
  so the comparator's decision time and offset were not measured there. The
  bench runs at trtol 7 without XSPICE devices, and the stop looks like the
  failed Newton attempt of the design note "Top level: timestep too small
  after a failed Newton step". It is listed in signoff/pending.
- A2's gain at 0.75 V out falls to 74.2 dB (x_ff_hot_low) and 70.3 dB
  (x_ss_bcs). Hot, the bias gives 7.1 to 7.3 uA in place of 5 uA, A2's tail
  doubles and its output stage leaves less headroom at the low end of the
  swing. The 75 dB is a budget of the INL row, which the model judges, so
  the model must take A2's gain from these corners. It is listed with the
  model in signoff/pending.

The bias current rises by 45 % at 125 C, so A1 draws about 217 uA and A2
about 181 uA at the hot crossings. The supply row is judged at tt only.
