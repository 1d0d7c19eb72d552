# Single switch replica below threshold

## 1 Failure

A replica of exactly one T switch (2.5u/0.45u, body on VSS, source on VREF) at 2.5 uA put RAIL at 1.83 V at tt and 1.77 V at ff_cold. That is about 0.83 V of gate-source voltage, which is the threshold of the switch with 1 V of body bias. A switch driven from this rail would carry only subthreshold current, and its on resistance would be tens of kohm.

## 2 Cause

The switches need 0.3 V or more of overdrive, which for a 2.5u/0.45u device takes more than 20 uA. The gate rail has a budget of a few uA.

## 3 Fix

The replica is three 0.3u/0.45u devices in series, so it keeps the switch length and body bias but runs at the current density that a switch sees at 0.3 to 0.5 V of overdrive. RAIL is now 2.07 V at ff_cold, 2.19 V at tt, 2.21 V at ss_cold and 2.33 V at ss_hot, and it moves by less than 5 mV between VDDA = 2.7 and 3.6 V.
