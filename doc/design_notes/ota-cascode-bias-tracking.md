# Cascode bias lost the output swing of A2

## 1 Failure

The first cut of A2 reached only 69.7 dB of DC gain at an output of 0.75 V at ss_hot, and 72.5 dB at tt, against the 75 dB that the integrator needs. Longer NMOS cascodes alone made it worse (69.3 dB), and the operating point showed the mirror device XMP1 at ss_hot with 0.13 V across it and a saturation voltage of 0.24 V.

## 2 Cause

The cascode gate voltages came from diodes at L = 4 um, while the cascodes were at L = 1 um and the mirror at L = 1 um. Threshold and mobility of the long diodes did not follow the short devices over temperature, so vcp fell too far at ss_hot and the folding nodes were left at 0.33 V with little room for the NMOS cascode at a 0.75 V output.

## 3 Fix

Each cascode gate diode now has the length of the devices that it biases (XMNK 0.3u/2u for the 2 um NMOS cascodes, XMPK2 0.4u/1u for the 1 um PMOS cascodes), running at 43 and 11 times their current density. The NMOS cascodes went to 90u/2u so that their saturation voltage fell to 0.13 V. The folding nodes now sit at 0.27 to 0.48 V over the corners and XMP1 keeps 0.23 to 0.35 V. The lowest gain of A2 is 77.4 dB at 0.75 V and ss_hot, from `signoff sim signoff/cdc.toml ota_int_ac --corner ss_hot`.
