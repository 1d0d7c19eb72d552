# Charge amplifier A1: class-AB current-mirror OTA

## 1 Design

A1 must move 2·C(x)·Vr, 8.3 pC at x = 0.75, in each phase. With a 2 MHz
clock a phase lasts about 235 ns, and the charge must be delivered within
about 80 ns so that the rest of the phase can settle it. That takes at
least 105 µA of output current at ss_cold. The folded cascode that A1 was
before gave 2·Isink − Itail, about 28 µA there, and three attempts at more
folding current gave no more than 53 µA within the supply limit (design note
"Stretch clock: 64-cycle count at 2 MHz").

A1 is now a current-mirror OTA whose tail is adaptively biased, so its
output current while slewing is no longer set by its quiescent current. The
PMOS input pair (XMI1, XMI2) feeds two NMOS diodes. XMNO sinks 2.5·I1 from
the output, and XMNX with the PMOS diode XMPD and XMPO sources 2.5·I2, so
the output current is 2.5·(I2 − I1). A rectifier of four copies and two
diodes (XMQP1 to XMQA) makes about a quarter of |I1 − I2|, and XMTA adds
three times that to the tail. At full imbalance the adaptive loop gain is
0.75, so the tail can rise to four times its quiescent 30 µA at ss_cold, and
it falls back as the input settles. Near balance the rectifier is held off
by its ratios (0.3 of I2 against a quarter of I1), so the small-signal
amplifier is the plain current-mirror OTA.

The cascodes keep the copies at the drain voltages of their diodes. XMNXC
takes its gate from the tail node, which sits one source-gate voltage of the
input pair above VREF and rises with the tail current, so XMNX keeps its
headroom while it carries the slewing current. The output cascode XMPC2 is
twice the width of XMPO for the same reason. The stage takes its bias from
the bias block through IB like every other amplifier, so it starts with it.

## 2 Figures

The table below gives A1's open-loop figures from `signoff sim
signoff/cdc.toml ota_sh_ac --corner C` on the circuit of this note, and the
loop figures from loop_sh in the clean-clone CI run of commit 1306211,
with the integrator of that commit.
GBW·β is the crossover of the loop at x = 0.75 in the transfer phase and of
the reset phase.

| Corner | Supply (µA) | Tail (µA) | Gain at 1.0 and 1.87 V (dB) | GBW·β transfer, reset (MHz) | Least phase margin (deg) |
|---|---|---|---|---|---|
| tt | 135.0 | 39.8 | 87.3, 91.9 | 9.6, 17.9 | 66.2 |
| ss_hot | 147.8 | 44.3 | 82.6, 89.4 | 7.8, 14.0 | 72.5 |
| ss_cold | 99.0 | 29.4 | 87.6, 90.8 | 8.7, 16.3 | 66.9 |
| ff_cold | 136.5 | 38.6 | 87.1, 91.1 | 12.2, 23.6 | 60.5 |

The least margin is that of the reset phase at ff_cold, where the follower
crosses over at 23.6 MHz and the two mirror poles take most of the phase.
The adaptive tail is a positive-feedback loop of its own. bench/adaptive_loop.sp
holds A1 with 100 µA sourced or sunk at its output, injects a test current
into the tail and reads the return ratio through XMTA. Its peak over
frequency was 0.41 at tt, 0.38 at ss_hot, 0.48 at ss_cold and 0.43 at
ff_cold (`signoff sim signoff/cdc.toml adaptive_loop --corner C`), so the
loop cannot oscillate.

The stretch testbench gave A1 the output currents below while slewing (the
mean while SNS is more than 50 mV from VREF, cycles 1 to 6 at x = 0.75 and
2 MHz). The runs at ss_cold and ff_cold had the T switches at 9 µm and those
at tt and ss_hot at 10 µm (design note "T switches at 2 MHz"), which does
not change A1's current.

| Corner | Sourced in phi2 (µA) | Sunk in phi1 (µA) | Slew time phi2, phi1 (ns) |
|---|---|---|---|
| tt | 156.3 | 219.8 | 62, 54 |
| ss_hot | 140.4 | 204.7 | 87, 74 |
| ss_cold | 117.5 | 165.7 | 80, 69 |
| ff_cold | 162.7 | 223.4 | 53, 47 |

## 3 Failures met on the way

A cascoded PMOS diode (a PMOS cascode with its gate on vcp between XMPD and
its gate node) kept XMPD at the drain voltage of XMPO, but it capped the
sourced current. At a few times the quiescent current XMPD needs more
source-gate voltage than the cascode's gate bias leaves, the cascode turns
off, and the stretch testbench read 75 to 99 µA sourced at ss_cold against
163 µA sunk. The diode is now plain. The systematic offset that its drain
voltage causes on the PMOS side is below 1.5 % of the branch current and is
taken out by the loop.

With the cascode of XMNX on vcn, the same cap moved to XMNX, whose drain
fell toward 0.2 V at 100 µA. Its gate now sits on the tail node (section 1).

A first cut with a rectifier of exact quarters drew 1.6 µA in XMQA at
balance, because the copies of the rectifier sit at other drain voltages
than their diodes, and that current raised the tail by 3.5 µA in the
quiescent state. XMQP2 at 0.3 of XMPD now holds XMQA off near balance.
