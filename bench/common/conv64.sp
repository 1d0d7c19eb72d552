* =============================================================================
* conv64.sp    One 64-cycle conversion at x = xpos with the logic
* =============================================================================

.include setup.sp
.include dut.sp

* =============================================================================
* Timing
* =============================================================================

.param start1 = {first}
.param tstop  = {(start1 + 66)*tclk}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads
* =============================================================================

CSNS    exc     sns     {csense(xpos)}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

* The time step is held to 5 ns, see the design note on the converter's
* timestep failures. CLK, the comparator strobe (P2), A2's output, VREF and
* DEC give the residue after the last counted strobe.
.tran 5n {tstop} 0 5n uic
.save v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4)
+     v(count5) v(count6) v(count7) v(count8) v(count9)
+     v(clk) v(dec) v(vref) v(xdut.aout) v(xdut.p2)

* In LIN the first-cycle Ch step is worth two LIN references at x = 0, so
* the count is held against the balance with Ch, rounded and floored at 0.
.param linear = {64*(csense(xpos) - ccomp)/cref}
.param linbal = {max(0, (1.2*64*(csense(xpos) - ccomp) - 1.2*3*cunit)/(csense(xpos) - 1.2*calpha) + 0.5)}
.param wanted = {lin > 0.5 ? linbal : linear}

.meas tran trim_code  param='code'
.meas tran trima_code param='codea'
.meas tran lin_mode   param='lin'
.meas tran expected_1 param='wanted'
.meas tran ci_farad   param='cint'
.meas tran cr_farad   param='cref'
.meas tran stop_time  param='tstop'

.control
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(clk) v(dec) v(vref) v(xdut.aout) v(xdut.p2)
rusage time tranpoints traniter > cost.txt
.endc
