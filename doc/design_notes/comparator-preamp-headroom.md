# Comparator: preamplifier pair out of saturation

## 1 Symptom

After the latch fix, the decision time at ss_hot was 10.3 ns against 1.6 ns at tt (`signoff sim signoff/cdc.toml comparator_tb --corner ss_hot`). The operating point showed the preamplifier outputs at 1.94 V and the tail at 2.11 V, so the input pair had about 0.2 V across it.

## 2 Cause

The pair had its bulk on VDDA, and the body effect raised its source-gate voltage to about 1.1 V at 1.0 V input. The diode loads (0.5/4 µm) needed a large gate voltage at 125 C, which lifted the outputs towards the tail. The latch PMOS inputs then had little overdrive as well.

## 3 Fix

The pair now sits in its own n-well tied to TAIL, which lowers the tail to between 1.72 and 1.83 V at the four corners in the scratch sweep described below. The loads became diodes with cross-coupled devices of two thirds their width, which cancel two thirds of the diode conductance and raise the gain while the output level stays low. With 0.75/1 µm diodes the decision time at ss_hot fell to 2.4 ns (`signoff sim signoff/cdc.toml comparator_tb --corner ss_hot`). The loads were then scaled to 3/4 µm and 2/4 µm for matching (see the note on comparator offset). A DC sweep of the preamplifier alone, run as a scratch deck that is not kept in the repository, gave outputs of 0.80 to 0.97 V and a gain of 9.0 to 9.5 over the four corners with these loads.
