* steps: integrator steps at x = 0.75 and x = 0 over the Cr step

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* START once, sensor from x = 0.75 to 0 after 10 cycles. At x = 0.75 the
* first decision of 0 comes about six cycles after START, and the groups at
* x = 0 need only a few cycles.
.param start1 = {first}
.param xstep  = {start1 + 10}
.param tstop  = {(start1 + 16)*tclk}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads, stepped in phi1
* =============================================================================

CSNS    exc     sns     {cs1}
CX3     x3      sns     {cs3-cs1}
SX3     exc     x3      xsel    0       sensor_switch
VSEL    xsel    0       PWL(0 {vdd} {(xstep-0.25)*tclk} {vdd} {(xstep-0.25)*tclk+1n} 0)
.model sensor_switch sw vt=1.0 vh=0.1 ron=1 roff=1e13

CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 20n uic
.save v(clk) v(xsel) v(xdut.aout) v(xdut.d) v(xdut.crr) v(xdut.chr)

.control
run
set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let xsel  = v(xsel)
let out   = v(xdut.aout)
let d     = v(xdut.d)
let cr_en = v(xdut.crr)
let ch_en = v(xdut.chr)
wrdata steps.dat clk out xsel cr_en ch_en d
.endc

.end
