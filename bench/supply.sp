* supply: mean VDDA current over ten cycles of a running conversion at x = 0.5

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* START once. The mean runs over ten whole cycles from the falling edge that
* ends cycle 3, past the reset release and the half-step cycle, and the run
* stops at the end of that window.
.param start1 = {first}
.param skip   = 3
.param tfrom  = {(start1 + skip)*tclk}
.param tto    = {(start1 + skip + 10)*tclk}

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

.tran 5n {tto} 0 5n uic
.save i(vdda)

.meas tran idd_ua avg par('-1e6*i(vdda)') from={tfrom} to={tto}

.end
