* overrange: a conversion at x = 0.85, then one at x = 0.5

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

.param start1 = {first}
.param start2 = {start1 + 68}
.param tstop  = {(start2 + 66)*tclk}

VSTART  start_s 0       PWL(0 0
+                       {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0
+                       {(start2-0.6)*tclk} 0 {(start2-0.6)*tclk+2n} {vddd} {(start2+0.4)*tclk} {vddd} {(start2+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads, back from x = 0.85 to 0.5 in phi1 two cycles before START
* =============================================================================

* The added capacitor moves from EXC to SNS, so neither plate ever floats.
CSNS    exc     sns     {csense(0.5)}
CX      x       sns     {csense(0.85) - csense(0.5)}
SXE     exc     x       0       sel     sensor_switch
SXS     sns     x       sel     0       sensor_switch
VSEL    sel     0       PWL(0 -1 {(start2-2.25)*tclk} -1 {(start2-2.25)*tclk+1n} 1)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 5n uic
.save v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4)
+     v(count5) v(count6) v(count7) v(count8) v(count9)

* The first expected value lies above 64, so that conversion is judged against
* full scale, by its count and by OVR.
.meas tran trim_code  param='code'
.meas tran expected_1 param='64*(csense(0.85) - ccomp)/cref'
.meas tran expected_2 param='64*(csense(0.5) - ccomp)/cref'

.control
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
rusage time tranpoints traniter > cost.txt
.endc

.end
