# Comparator: decisions that alternated near zero input

## 1 Symptom

With a slow ramp of 0.2 mV per strobe at a 10 MHz strobe, the first comparator drawn (regenerative latch feeding a NOR set-reset latch directly) alternated between 0 and 1 on every strobe for inputs within about 1 mV of VREF. The ramp bench read a hysteresis of −1.8 mV at tt (`signoff sim signoff/cdc.toml comparator_tb --corner tt`), so each decision favoured the opposite of the one before.

## 2 Cause

The latch outputs O1 and O2 drove the NOR gates directly. The gate capacitance that each output saw depended on the stored decision, because the drains of the NOR transistors sat at levels set by Q and QB. The latch is sensitive to a few femtofarads of imbalance, and the preamplifier gain at that time was only about 2 (read from the saved waveforms of a scratch rerun of the bench).

## 3 Fix

O1 and O2 now drive one inverter each, with a trip point above the common-mode rise of the latch, and the inverters drive a NAND set-reset latch. The load on O1 and O2 no longer depends on the stored state. The same bench then read a hysteresis of 0.2 mV or less at every corner, which is the ramp step.
