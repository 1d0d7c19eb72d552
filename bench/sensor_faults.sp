* sensor_faults: a 64-cycle conversion with an open or a shorted sensor

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* fault 1 leaves SNS with its pad alone, fault 2 shorts the sensor's plates
.param fault  = 1
.param start1 = {first}
.param tstop  = {(start1 + 66)*tclk}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads
* =============================================================================

* the open sensor keeps 1 fF so that SNS has no floating branch
CSNS    exc     sns     {fault == 1 ? 1f : csense(0.5)}
RSHORT  exc     sns     {fault == 2 ? 100 : 1e12}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 5n uic
.save v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4)
+     v(count5) v(count6) v(count7) v(count8) v(count9)

* expected reading: 0 with no sensor charge, N with OVR for a short
.meas tran trim_code  param='code'
.meas tran expected_1 param='fault == 1 ? 0 : 64'

.control
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
rusage time tranpoints traniter > cost.txt
.endc

.end
