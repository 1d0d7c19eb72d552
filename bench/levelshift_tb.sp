levelshift_tb: level shifters up and down at 1 MHz
* =============================================================================
* levelshift_tb.sp    Level shifter delays and duty cycle
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and clock source
* -----------------------------------------------------------------------------

VDDA    VDDA  0  {vdd}
VDDD    VDDD  0  {vddd}
VCLK    SRC   0  PULSE(0 {vddd} 100n 2n 2n 498n 1u)
RCLK    SRC   A  50

* -----------------------------------------------------------------------------
* Chain under test
* -----------------------------------------------------------------------------

XDRIVE  IN    A     VDDD  0  sg13g2_buf_1
XUP     IN    UP    VDDD  VDDA  0  levelshift_up
CUP     UP    0     100f
XDOWN   UP    DOWN  VDDD  0  levelshift_down
XLOAD   LOADY DOWN  VDDD  0  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Measurements, second and third cycles
* -----------------------------------------------------------------------------

.tran 0.05n 3.2u

.meas tran up_rise    trig v(IN)   val='vddd/2' rise=2  targ v(UP)   val='vdd/2'  rise=2
.meas tran up_fall    trig v(IN)   val='vddd/2' fall=2  targ v(UP)   val='vdd/2'  fall=2
.meas tran down_rise  trig v(UP)   val='vdd/2'  rise=2  targ v(DOWN) val='vddd/2' rise=2
.meas tran down_fall  trig v(UP)   val='vdd/2'  fall=2  targ v(DOWN) val='vddd/2' fall=2
.meas tran in_high    trig v(IN)   val='vddd/2' rise=2  targ v(IN)   val='vddd/2' fall=2
.meas tran up_high    trig v(UP)   val='vdd/2'  rise=2  targ v(UP)   val='vdd/2'  fall=2
.meas tran idda       avg  i(VDDA) from=1.1u to=3.1u
.meas tran iddd       avg  i(VDDD) from=1.1u to=3.1u

.meas tran up_rise_ns    param='up_rise*1e9'
.meas tran up_fall_ns    param='up_fall*1e9'
.meas tran down_rise_ns  param='down_rise*1e9'
.meas tran down_fall_ns  param='down_fall*1e9'
.meas tran up_dcd_ns     param='(up_high-in_high)*1e9'
.meas tran up_dcd_pct    param='(up_high-in_high)*1e6*100'
.meas tran vdda_ua       param='-idda*1e6'
.meas tran vddd_ua       param='-iddd*1e6'

.end
