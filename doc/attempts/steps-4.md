# steps, attempt 4: the signal path alone

## Change

The steps testbench no longer simulates the whole converter. It holds the
signal path alone (bench/common/signal_path.sp: bias, gate rail, clock
generator, sample/hold, the integrator cell and the comparator as A2's load),
with CLK, INT_RST, CR_EN, CH_EN and the trim bits from VDDA-level sources
through 50 ohm. With no d_cosim device it could run at ngspice's default
truncation tolerance, but three corners stopped there, so it keeps trtol 1
(design note "Signal path: truncation tolerance and solver"). It starts from
an operating point, leaves reset at cycle 2 and integrates three times:
x = 0.75 with Cr off, x = 0.75 with Cr on and x = 0 with Cr off. The held
output is read at 0.9 of phi2 (design note "Steps on the signal path: where
the held output is read").

## Runs

| Command | Result |
|---|---|
| `signoff sim signoff/cdc.toml steps --corner tt --samples 0` | ratio 0.89896, 36 s of CPU |
| `signoff sim signoff/cdc.toml steps --corner tt --samples 20 -j 3` | 0.8986 to 0.89984, sigma 0.000286, 700 s of CPU, 246 s wall |

## Result

The row is met on the extracted core. All 20 samples ran to their ends, the
least (sample 5) at 0.898597 and the greatest (sample 8) at 0.899841, a
margin of 0.0031 to the lower limit. A sample costs about 35 s of CPU at tt,
against 467 s on the whole converter.
