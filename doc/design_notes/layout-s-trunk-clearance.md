# Integrator layout: decision line beside the S trunk

## 1 Failure

After the A2 resize (commit f932b63), `signoff sim signoff/cdc.toml model
--corner ff_cold` gave a zero-count drift of 2.46 counts against the
specification's 2 (1.43 in run R1 of the datasheet). The block benches at
ff_cold showed the cause. The zero charge spread over the five supply and
temperature points from −4.67 to −0.96 fC, against −3.97 to −2.20 fC with
the previous sizes, and only the two 3.6 V points had moved up, by 1.2 to
1.7 fC. On the schematic the spread did not change with the new sizes.

## 2 Cause

The longer NMOS row moved the Metal4 trunks. The trunk of the decision D
came to run 3.1 um beside the trunk of the summing node S over 37 um, and
the extraction gave 0.66 fF from D to S, against 0.16 fF before. In the zero
runs the output passes VREF, so D changes between the two reads of the step
and puts 0.66 fF times VDDA onto Ci. At the 3.6 V points D switched inside
that window and at the others it did not. With the D to S capacitance set
back to 0.16 fF in the extracted netlist, the 3.6 V points returned to −2.76
and −3.83 fC.

## 3 Fix

layout/integrator.py keeps every Metal4 line of S 6 um clear of the lines of
switching nets, while static nets (VREF, VSS, VDDA, T, CIO, OUT, IB) keep the
usual 0.8 um pitch. The D trunk moved away, and the extraction now holds no
capacitance from D to S. The largest couplings of S to logic nets that
remain are to the gate lines of the switches on S and their dummies, which
switch in opposite directions (in the layout with the LIN switches, 2.09 fF
from GBSB and 0.77 fF from GBS, 1.14 fF from GTSB; extraction of commit
939be82).
