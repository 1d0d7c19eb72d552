* conv64: 64-cycle conversions at x = 0, 0.5 and 0.75 with the control logic

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* START on three falling edges 72 cycles apart
.param start1 = {first}
.param start2 = {start1 + 72}
.param start3 = {start2 + 72}
.param tstop  = {(start3 + 68)*tclk}

VSTART  start_s 0       PWL(0 0
+                       {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0
+                       {(start2-0.6)*tclk} 0 {(start2-0.6)*tclk+2n} {vddd} {(start2+0.4)*tclk} {vddd} {(start2+0.4)*tclk+2n} 0
+                       {(start3-0.6)*tclk} 0 {(start3-0.6)*tclk+2n} {vddd} {(start3+0.4)*tclk} {vddd} {(start3+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads, stepped in phi1 two cycles before each START
* =============================================================================

CSNS    exc     sns     {cs1}
CX2     x2      sns     {cs2-cs1}
CX3     x3      sns     {cs3-cs1}
SX2     exc     x2      sel2    0       sensor_switch
SX3     exc     x3      sel3    0       sensor_switch
VSEL2   sel2    0       PWL(0 0 {(start2-2.25)*tclk} 0 {(start2-2.25)*tclk+1n} 1 {(start3-2.25)*tclk} 1 {(start3-2.25)*tclk+1n} 0)
VSEL3   sel3    0       PWL(0 0 {(start3-2.25)*tclk} 0 {(start3-2.25)*tclk+1n} 1)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 20n uic
.save v(clk) v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4)
+     v(count5) v(count6) v(count7) v(count8) v(count9) v(xdut.aout)

.meas tran trim_code  param='code'
.meas tran expected_1 param='64*(cs1 - ccomp)/cref'
.meas tran expected_2 param='64*(cs2 - ccomp)/cref'
.meas tran expected_3 param='64*(cs3 - ccomp)/cref'

.control
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(done) v(ovr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
wrdata aout.dat v(clk) v(xdut.aout)
rusage totcputime
.endc

.end
