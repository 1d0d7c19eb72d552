# T switches at 2 MHz

## 1 Failure

With the class-AB A1 slewing in about 90 ns, the stretch testbench at
ss_cold and 2 MHz still read an A1 charge error of −27 to −70 fC a phase,
and −65 fC of mean net error a cycle, against about 16 fC that the 64-cycle
count allows. In phi2 of cycle 6 T rose to 167 mV above VREF while A1
slewed and then fell back with a time constant of about 30 ns, to 2.6 mV at
the end of the phase. A1's output followed T, so the charge on CH was short
by CH times that residue.

## 2 Cause

The phi2 T switch XMTV (5 µm, 0.45 µm) passes the whole of A1's slewing
current into VREF. With RAIL at 2.148 V its on-resistance at T = VREF is
1.9 kΩ at ss_cold and 2.8 kΩ at ss_hot (a DC sweep of one 5 µm device at
each corner, gate at the rail level), and with about 11 pF on T the time
constant is 20 to 30 ns. The phi1 switch XMTS is the same size and sits in
A2's loop in phi1, where it also isolates the T capacitors from S above
about 10 MHz, so A2's loop gain has a shelf there (design note "A2
crossover in phi1 for the 2 MHz clock").

## 3 Fix

XMTV and XMTS are now 9 µm wide with 4.5 µm dummies. The table below gives
the mean net charge error a cycle (cycles 2 to 6, x = 0.75, 2 MHz) from
`signoff sim signoff/cdc.toml stretch --corner C --at fclk=2e6` with the
class-AB A1 and the A2 of commit f932b63, the switch width being the only
difference. The 10 µm case was drawn and extracted like the others.

| Width of XMTV and XMTS | ss_cold (fC) | ss_hot (fC) | tt (fC) | ff_cold |
|---|---|---|---|---|
| 5 µm | −46.2 | −37.8 | −11.4 | −3.9 fC |
| 8 µm | −21.3 | | | −5.3 fC |
| 9 µm | −18.5 | | | −6.0 fC |
| 10 µm | −16.9 | −17.9 | −10.5 | stopped at 7.01 µs with a timestep too small |

The 10 µm run at ff_cold stopped at the falling CLK edge of a reset cycle
with "trouble with node vdda", the stop of design note "Top level: timestep
too small after a failed Newton step". With reltol 5e-4 in place of 1e-3 it
ran to its end, but with 27 % more time points, which CI cannot afford. At
9 µm the same run and conv64 at ff_cold at both clocks ran to their ends.
A2's integration crossover falls from the shelf to the loop's own
asymptote with the wider switches (loop_int on the extracted core: 8.4 MHz
at tt, 7.3 MHz at ss_cold, 6.5 MHz at ss_hot and 11.3 MHz at ff_cold), while
T itself settles faster, and the transient residue is the figure that the
count depends on.

The injected charge of the switches grows with their width. It is measured
at every corner by the model's block benches; with the S trunk clearance of
the layout the model gave zero drifts of 1.38 counts at tt and 1.57 at
ff_cold (`signoff sim signoff/cdc.toml model --corner C`).
