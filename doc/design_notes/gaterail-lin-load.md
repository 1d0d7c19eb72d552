# Gate rail sagging under the LIN switch drivers at 2 MHz

## 1 Failure

With the LIN circuits drawn (TB switches, their four gate drivers on RAIL
and the longer channel tracks of the redrawn integrator), the stretch
testbench at ss_cold and 2 MHz (x = 0.75, six cycles, extracted integrator)
gave a mean net charge error of −152 fC a cycle, against −18.5 fC before
the LIN circuits and +20.6 fC with the same circuits on the integrator's
schematic. A1's output ended φ2 about 20 mV short (768.6 against 790.4 mV),
and T was still 1.2 mV from VREF at the end of φ2 and 8.4 mV from S at the
end of φ1. A charge error of that size shifts the 64-cycle count by about
3.7 counts, so count64_2mhz would have missed at ss_cold.

## 2 Cause

The gate rail is VREF plus the Vgs of a replica stack, fed by XMPR with half
of IB (2.5 µA at tt, less at ss_cold) and decoupled by 4 pF. Every rising
gate of a rail-driven switch takes its charge from the rail, and at 2 MHz
the drivers of the T, TB and reset switches with the wiring of the drawn
cell take most of XMPR's current, so the replica runs starved and the rail
falls. Measured in the same runs over the six cycles, the rail averaged
2.180 V on the schematic and 2.053 V on the extraction (minimum 2.015 V),
which takes about a third of the T switches' overdrive. The grounding of
weak couplings in the extraction played no part: the extraction without it
gave the same rail to 0.5 mV.

## 3 Fix

A stiffer rail settles T at 2 MHz but raises the zero drift, because the
rail's level at 1 MHz, and with it the switches' injected charge, then
varies more with temperature. XMPR and the replica's width were varied
together, with the results below. The stretch figures are from the
stretch testbench at ss_cold and 2 MHz (x = 0.75, rail averaged over six
cycles), the drift from the model bench (`signoff sim signoff/cdc.toml model
--corner C`), all on the extracted integrator of commit 939be82 with the
LIN circuits.

| XMPR, replica width | Rail average at 2 MHz (V) | Net error (fC a cycle) | zero_drift tt | zero_drift ff_cold |
|---|---|---|---|---|
| 10 µm, 0.3 µm (first) | 2.053 | −152.4 | 1.56 | 1.78 |
| 20 µm, 0.3 µm | 2.224 | −10.7 | 2.29 | 2.62 |
| 20 µm, 0.6 µm | 2.119 | −3.7 | | 2.09 |
| 20 µm, 0.9 µm | 2.072 | −35.9 | 1.56 | 1.77 |
| 14 µm, 0.42 µm (kept) | 2.096 | −7.4 | 1.74 | 1.99 |

The kept sizes give 0.7 of IB to the rail (3.5 µA at tt) and keep the
replica's unloaded current density. The drift stays below 2 counts with
little margin at ff_cold, and the 2 MHz error is below the −18.5 fC of the
circuit before the LIN mode. The supply rises by about 1 µA. These runs
used scratch copies of the project, with a measure of the rail added to
bench/stretch.sp and read by bench/scripts/phase_ends.py, and were not kept.
