* supply: mean VDDA current over a 64-cycle conversion at x = 0.5

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* START once
.param start1 = {first}
.param tstop  = {(start1 + 66)*tclk}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads at x = 0.5
* =============================================================================

CSNS    exc     sns     {cs2}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 5n uic
.save i(vdda) v(done)

* from the accepting edge to the end of the last counted cycle
.meas tran idd_ua avg par('-1e6*i(vdda)') from={start1*tclk} to={(start1 + 65)*tclk}

.end
