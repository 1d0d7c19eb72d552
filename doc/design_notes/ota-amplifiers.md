# Charge-amplifier and integrator OTAs

## 1 Design

This note describes the first cut of both amplifiers. For the 2 MHz clock A1 was
replaced by a class-AB current-mirror OTA (design note "Charge amplifier A1:
class-AB current-mirror OTA") and A2 was resized (design note "A2 crossover in
phi1 for the 2 MHz clock"), so the sizes and figures below are those of the
earlier circuits.

A1 (ota_sh) and A2 (ota_int) are the same folded cascode with a PMOS input pair, NMOS folding sinks and a PMOS cascode mirror to a single-ended output. Each puts its own PMOS diode on IB and derives every current from it. Two half-unit branches feed the sink reference XMNR and the NMOS cascode gate diode XMNK, and a copy of XMNR pulls the PMOS cascode gate diode XMPK2. Both cascode gate diodes have the length of the devices that they bias, so the folding nodes and the mirror keep their headroom over temperature.

The devices were sized from the gm/ID tables that `python3 sizing/gmid.py` writes into sizing/tables/ (tt, 27 C). The chosen operating points at tt are listed below.

| Device | A1 | A2 |
|---|---|---|
| Tail XMT | 100 uA (20 x IB), gm/ID 7 | 50 uA (10 x IB), gm/ID 7 |
| Input pair XMI1, XMI2 | 120u/0.5u, gm/ID 13 | 200u/1u, gm/ID 15 |
| Sinks XMS1, XMS2 | 67.5 uA, gm/ID 8.5 | 42.5 uA, gm/ID 8.5 |
| NMOS cascodes XMNC1, XMNC2 | 17.5 uA, 90u/2u, gm/ID 16 | 17.5 uA, 90u/2u, gm/ID 16 |
| PMOS mirror and cascodes | 30u/1u, gm/ID 9 | 30u/1u, gm/ID 9 |
| Fixed load XCL | none | 3 pF cap_cmim |

A1 is sized at ss_cold, where the bias has fallen to 3.72 uA and the tail carries 73 uA. A2 holds a fixed 3 pF load so that its crossover in the hold phase, where the feedback factor is near 1, does not depend on the comparator or on wiring.

## 2 Ports

Both amplifiers have the same ports.

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input, on VREF |
| INN | input | inverting input, summing node |
| OUT | output | single-ended output |
| IB | input | 5 uA bias current, sunk by the bias block |
| VDDA, VSS | supply | 2.7 to 3.6 V |

## 3 Open-loop figures

The open-loop benches close the DC loop through 1 GH and load A1 with 4.8 pF and A2 with 50 fF besides its own 3 pF. The figures below come from `signoff sim signoff/cdc.toml ota_sh_ac --corner CORNER` and `signoff sim signoff/cdc.toml ota_int_ac --corner CORNER`. The gain is the DC gain at the ends of each output range (A1 1.00 and 1.87 V, A2 0.75 and 1.25 V).

| Corner | A1 supply (uA) | A1 tail (uA) | A1 gain low, high (dB) | A2 supply (uA) | A2 tail (uA) | A2 gain low, high (dB) |
|---|---|---|---|---|---|---|
| tt | 148.1 | 99.3 | 83.3, 86.6 | 98.1 | 49.7 | 81.6, 85.8 |
| ss_hot | 166.9 | 110.5 | 83.0, 85.9 | 110.5 | 55.3 | 77.4, 85.9 |
| ss_cold | 106.2 | 73.4 | 82.9, 85.6 | 70.4 | 36.7 | 81.7, 84.9 |
| ff_cold | 142.5 | 96.4 | 82.3, 85.5 | 94.5 | 48.2 | 80.7, 84.8 |

The supply currents include the IB diode of each amplifier.

## 4 Loop gain

bench/loop_sh.sp and bench/loop_int.sp cut each loop at the amplifier output and combine a voltage and a current injection into the return ratio. Each configuration is its own copy of the amplifier, the bias block, the gate rail and the network of cap_cmim units and hv switches. The phase margins and crossovers below are those printed by bench/scripts/loopgain.py after `signoff sim signoff/cdc.toml loop_sh --corner CORNER` and `signoff sim signoff/cdc.toml loop_int --corner CORNER`.

| Corner | A1 transfer x = 0 | A1 transfer x = 0.75 | A1 reset | A2 integration | A2 hold | A2 reset in φ1 | A2 reset in φ2 |
|---|---|---|---|---|---|---|---|
| tt | 90.7 deg, 11.5 MHz | 94.9 deg, 7.6 MHz | 76.9 deg, 13.1 MHz | 112.5 deg, 4.1 MHz | 74.4 deg, 16.2 MHz | 110.4 deg, 5.4 MHz | 73.3 deg, 16.4 MHz |
| ss_hot | 91.2 deg, 10.1 MHz | 96.3 deg, 6.8 MHz | 80.3 deg, 11.0 MHz | 115.7 deg, 3.3 MHz | 76.9 deg, 12.7 MHz | 111.3 deg, 4.0 MHz | 76.2 deg, 12.8 MHz |
| ss_cold | 91.4 deg, 9.8 MHz | 94.5 deg, 6.6 MHz | 77.0 deg, 11.6 MHz | 108.4 deg, 3.3 MHz | 74.8 deg, 14.2 MHz | 106.2 deg, 4.2 MHz | 73.8 deg, 14.3 MHz |
| ff_cold | 89.9 deg, 13.0 MHz | 93.3 deg, 8.5 MHz | 73.9 deg, 15.6 MHz | 109.3 deg, 5.2 MHz | 71.0 deg, 20.8 MHz | 107.9 deg, 6.9 MHz | 69.5 deg, 21.2 MHz |

The crossover of the A1 transfer loop at x = 0.75 is the GBW x beta of that phase, 6.6 MHz at ss_cold against the 4.5 MHz needed.

## 5 Limits of this cut

The output of A1 slews with the sink current, not with the whole tail. One side of the mirror cuts off once the input pair steers more than the sink current, so A1 can source or sink at most Itail/2 plus the cascode current, 48 uA at ss_cold. By hand this gives 180 ns of slewing for 8.6 pC, which leaves about 290 ns, or 12 time constants of the 6.6 MHz loop, for linear settling in a 470 ns phase. This has not been checked in a transient.

A2 crosses over at 3.3 MHz in integration at ss_hot and ss_cold. Settling to 0.02 % takes about 9 time constants, 430 ns, which is close to the 470 ns phase. A transient of the integrator will show whether this is enough.

In the A1 reset copy the A2 output is taken as an AC ground, and in the A2 integration copy the A1 output is taken as an AC ground. The comparator input is a 50 fF cap_cmim until the comparator is characterized.
