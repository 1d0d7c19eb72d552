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

XMPR is doubled to 20 µm (IB in full, 5 µA at tt). The rail then averaged
2.224 V (minimum 2.182 V) at ss_cold and 2 MHz, A1's output ended φ2 at
790.5 mV, T settled to 2 µV in φ2 and 16 µV in φ1, and the mean net charge
error was −10.7 fC a cycle. A 30 µm device gave −13.1 fC and was not kept.
The supply rises by about 2.5 µA. These runs used scratch copies of the
project with a measure of the rail added to bench/stretch.sp, read by
bench/scripts/phase_ends.py, and were not kept.
