* conv64: 64-cycle conversions at x = 0, 0.5 and 0.75 with the control logic

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* START on three falling edges 68 cycles apart, so that each conversion has
* two idle cycles of integrator reset before the next
.param start1 = {first}
.param start2 = {start1 + 68}
.param start3 = {start2 + 68}
.param tstop  = {(start3 + 66)*tclk}

VSTART  start_s 0       PWL(0 0
+                       {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0
+                       {(start2-0.6)*tclk} 0 {(start2-0.6)*tclk+2n} {vddd} {(start2+0.4)*tclk} {vddd} {(start2+0.4)*tclk+2n} 0
+                       {(start3-0.6)*tclk} 0 {(start3-0.6)*tclk+2n} {vddd} {(start3+0.4)*tclk} {vddd} {(start3+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads, stepped in phi1 two cycles before each START
* =============================================================================

* Each added capacitor moves from SNS to EXC, so neither plate ever floats.
CSNS    exc     sns     {csense(0)}
CX2     x2      sns     {csense(0.5) - csense(0)}
CX3     x3      sns     {csense(0.75) - csense(0.5)}
SX2E    exc     x2      sel2    0       sensor_switch
SX2S    sns     x2      0       sel2    sensor_switch
SX3E    exc     x3      sel3    0       sensor_switch
SX3S    sns     x3      0       sel3    sensor_switch
VSEL2   sel2    0       PWL(0 -1 {(start2-2.25)*tclk} -1 {(start2-2.25)*tclk+1n} 1)
VSEL3   sel3    0       PWL(0 -1 {(start3-2.25)*tclk} -1 {(start3-2.25)*tclk+1n} 1)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

* The time step is held to 5 ns, see the design note on the converter's
* timestep failures.
.tran 5n {tstop} 0 5n uic
.save v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4)
+     v(count5) v(count6) v(count7) v(count8) v(count9)

.meas tran trim_code  param='code'
.meas tran expected_1 param='64*(csense(0) - ccomp)/cref'
.meas tran expected_2 param='64*(csense(0.5) - ccomp)/cref'
.meas tran expected_3 param='64*(csense(0.75) - ccomp)/cref'

.control
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
rusage time tranpoints traniter > cost.txt
.endc

.end
