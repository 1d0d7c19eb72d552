# Bias current moving with VDDA

## 1 Failure

With plain XMN1 and XMN2 the IB_SH current at tt was 4.70 uA at 2.7 V and 4.96 uA at 3.6 V, a change of 5.5 % over the supply range.

## 2 Cause

The drain of XMN2 sits on the PMOS diode node p, one Vsg below VDDA, while XMN1 is diode connected at about 0.67 V. At L = 2 um and gm/ID near 20 the Early voltage of XMN2 is about 15 V, so the ratio of the two drain currents, and with it the PTAT drop on XR1, follows VDDA.

## 3 Fix

XMN2C cascodes XMN2 from the existing cascode gate vcn, which puts the drain of XMN2 within 0.1 V of the drain of XMN1. The change over 2.7 to 3.6 V is now 0.8 % at tt. The cascode adds no branch because vcn already exists for the output sinks.
