# Comparator: offset from the preamplifier loads

## 1 Symptom

A mismatch run of six samples at tt (`signoff sim signoff/cdc.toml comparator_tb --corner tt --samples 6 -j 2`) read offsets of −1.5, −3.5, 1.9, 5.7, 3.9 and −2.5 mV, about 3.6 mV rms. With 0.75/1 µm diodes and 0.5/1 µm cross-coupled loads, the loads were the smallest matched devices in the preamplifier.

## 2 Cause

The threshold mismatch of a load is referred to the input by the ratio of the load transconductance to that of the pair, which is about 0.4 here. Gate areas of 0.5 to 0.75 µm² put several millivolts on each load.

## 3 Fix

The loads were scaled at the same W/L to 3/4 µm (diodes) and 2/4 µm (cross-coupled), 16 times the area. The same six samples then read 0.9, 1.0, −1.5, 3.1, 2.3 and −0.7 mV, about 1.8 mV rms. Six samples give only a rough figure. The decision-time measures at ±1 mV find no event in a sample whose offset exceeds 1 mV, so under mismatch only the offset figures of the bench are read.
