# A2 crossover in phi1 for the 2 MHz clock

## 1 Requirement

With a 2 MHz clock each phase lasts about 235 ns, and in phi1 A2 settles in
cascade with A1. Its integration loop must then cross over at 7.6 MHz or more
at every corner. The design aims at 8.5 MHz, with at least 60 deg of phase
margin in every phase, at least 75 dB of open-loop gain (middle and both ends
of the 0.75 to 1.25 V range) and at most 15 uA more supply current at tt.

## 2 What limited the crossover

The drawn core crossed over at 4.7 MHz in integration at ss_hot and 5.1 MHz
at ss_cold, while the hold and phi2 reset loops already ran at 28 MHz with
62.2 deg at ff_cold. In hold the feedback factor is near 1 and the 3 pF load
sets a crossover about 3.7 times above the integration one, and both scale
with gm. Raising gm alone therefore used up the ff_cold margin before the
integration loop reached 8.5 MHz.

The hold margin was set by the folding nodes. Of the 0.52 pF on each, about
0.4 pF was the gate of the 90/2 um NMOS cascode, which put that pole near
120 MHz at ff_cold. The 30/1 um mirror added its own pole on the mirror node.
The input pair ran at gm/ID 15 (300/1 um at 37 uA), and shortening it or the
cascodes cost gain at the 0.75 V end, where ss_hot held only 78.6 dB.

The integration loop gain has a shelf between about 5 and 20 MHz. Above
1/(2π Ron CT), near 10 MHz, the T switch isolates the T capacitors from S, so
the feedback factor rises and |T| falls slowly. The crossover sits on that
shelf, so it moves far more than the loop gain does. The table in section 4
therefore also gives |T| at 8.5 MHz and the low-frequency asymptote (|T|
times frequency at 1 MHz), which is GBW x beta with all of CT on S.

## 3 Changes

The sizes that changed are listed below. XMNK, XMPK2, XMPC1 and XMPC2 and the
bias mirrors keep their sizes.

| Device | Before | After | Reason |
|---|---|---|---|
| XMT | 75/1 um, 74 uA at tt | 85/1 um, 84 uA at tt | gm where gm/ID gives no more without the offset rising |
| XMI1, XMI2 | 300/1 um, gm/ID 15 | 480/0.7 um, gm/ID 18 | higher gm/ID with less gate area on S |
| XMS1, XMS2, XMNR, XMNP | sinks 55/2 um, references 2.5/2 um | sinks 115/4 um (23 x XMNR), references 5/4 um | output resistance for the gain that the shorter cascodes lose, and lower offset |
| XMNC1, XMNC2 | 90/2 um | 90/1 um | half the gate load on the folding nodes |
| XMP1, XMP2 | 30/1 um | 20/0.7 um | less gate load on the mirror node |
| XCL | 3 pF | 2.5 pF | the hold margin now allows it, and the integration crossover rises with it |

The pair is not shorter than 0.7 um. The kit's mismatch model gives every
device a length spread of 3 nm whatever its area. A 40-seed sweep of the
open-loop deck at tt (operating point only, kit mismatch models, run by hand
behind signoff's corner header) gave an offset sigma of 0.92 mV before,
1.39 mV with a 480/0.5 um pair and 0.91 mV with the sizes above. A 600/1 um
pair, wide enough for nearly the same gm/ID, put about 0.8 pF more on S and
crossed over at only 7.4 MHz at ss_hot on the schematic.

The cascode gate diode XMNK stays at 0.3/2 um, twice the length of the
cascodes it biases. An L = 1 um diode at its current put the sinks at 0.21 V
at ff_cold, where the gain fell below 75 dB, and the kit's 0.3 um minimum
width leaves no narrower one. With the 2 um diode the sinks sit at 0.28 to
0.51 V over the corners, close to the 0.30 to 0.48 V of before.

## 4 Figures

The loop figures come from `signoff sim signoff/cdc.toml loop_int --corner C`
on the extracted core (`make extract`), before with the sizes of 4ddb77c and
after with the sizes of f932b63, the layout of b31e2b4 and the bench of
cc35de3. Each cell gives the crossover and the phase margin.

| Corner | Integration, before | Integration, after | Hold, after | phi1 reset, after | phi2 reset, after |
|---|---|---|---|---|---|
| tt | 5.99 MHz, 111.6 deg | 13.00 MHz, 120.2 deg | 35.1 MHz, 69.9 deg | 15.0 MHz, 112.6 deg | 35.3 MHz, 68.8 deg |
| ss_hot | 4.72 MHz, 113.8 deg | 10.49 MHz, 122.4 deg | 27.6 MHz, 71.9 deg | 10.9 MHz, 117.4 deg | 27.7 MHz, 71.4 deg |
| ss_cold | 5.14 MHz, 111.4 deg | 10.92 MHz, 121.0 deg | 30.8 MHz, 70.4 deg | 12.5 MHz, 113.9 deg | 31.0 MHz, 69.5 deg |
| ff_cold | 7.95 MHz, 110.8 deg | 18.01 MHz, 117.8 deg | 44.6 MHz, 66.9 deg | 21.3 MHz, 109.0 deg | 45.2 MHz, 65.3 deg |

The integration loop of the same runs, read from its loop_integrate.dat, is
given below.

| Corner | Loop gain at 8.5 MHz, before | after | Asymptote, before | after |
|---|---|---|---|---|
| tt | 0.82 | 1.20 | 4.9 MHz | 7.1 MHz |
| ss_hot | 0.74 | 1.09 | 3.8 MHz | 5.5 MHz |
| ss_cold | 0.76 | 1.11 | 4.2 MHz | 6.2 MHz |
| ff_cold | 0.96 | 1.42 | 6.3 MHz | 9.3 MHz |

The open-loop figures come from `signoff sim signoff/cdc.toml ota_int_ac
--corner C`, which simulates the schematic of A2.

| Corner | Supply, before (uA) | after (uA) | Tail, after (uA) | Gain middle, low, high, after (dB) | GBW, after |
|---|---|---|---|---|---|
| tt | 123.4 | 132.7 | 84.1 | 86.3, 84.5, 87.1 | 45.1 MHz |
| ss_hot | 139.1 | 146.7 | 93.7 | 86.4, 81.0, 87.5 | 34.7 MHz |
| ss_cold | 88.4 | 97.4 | 62.2 | 85.3, 84.1, 85.9 | 38.8 MHz |
| ff_cold | 118.6 | 130.1 | 81.5 | 85.2, 83.5, 86.0 | 59.2 MHz |

The converter draws 326.4 uA at tt (`signoff sim signoff/cdc.toml supply
--corner tt`, sizes of f932b63), against 316.9 uA in run R1 of the
datasheet. `signoff run signoff/integrator.toml` at b31e2b4 ends in SIGNOFF
PASS, with a least pm_int_drawn of 65.3 deg (phi2 reset at ff_cold) and the
planted fault array_via_missing caught by LVS.

## 5 Offset and zero drift

A2's offset, times CT, is part of the zero charge of every cycle, so its
drift over supply and temperature must not grow. The 3 nm length spread of
the kit's mismatch model weighs on the short devices, and the long sinks
weigh less than before, so the offset spread stayed about the same (section
3). `signoff sim signoff/cdc.toml model --corner ff_cold`, the corner with
the least margin in run R1 of the datasheet, gives a zero-count drift of
1.32 counts (1.43 in R1) and an INL of 0.64 counts (0.61 in R1), with the
layout of b31e2b4. At tt the same bench gives 1.17 counts (1.22 in R1) and
0.55 counts. The ss corners were not run. The first layout of the new sizes gave 2.46 counts, as
"Integrator layout: decision line beside the S trunk" describes.

## 6 Limits

The asymptote of the integration loop, which sets how fast the charge on T
settles once A1 has finished, rose by a factor of 1.45 and is still 5.5 MHz
at ss_hot. The crossover meets 8.5 MHz because of the shelf. No transient
of the converter at 2 MHz was run with these sizes, and A1's slew still
limits the stretch row, as "Stretch clock: 64-cycle count at 2 MHz" describes.
