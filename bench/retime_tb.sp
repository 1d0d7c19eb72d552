retime_tb: phase-2 retiming latch with a logic-driven enable
* =============================================================================
* retime_tb.sp    Retiming latch delay and hold through phase 1
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, clock and phases
* -----------------------------------------------------------------------------

VDDA    VDDA   0  {vdd}
VDDD    VDDD   0  {vddd}
VCLK    CSRC   0  PULSE(0 {vddd} 100n 2n 2n 498n 1u)
RCLK    CSRC   CA  50

XCBUF   CLKD   CA    VDDD  0  sg13g2_buf_1
XCUP    CLKD   CLK   VDDD  VDDA  0  levelshift_up
XCLK    CLK P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA 0  clockgen

CP1     P1    0  300f
CP1B    P1B   0  300f
CP2     P2    0  300f
CP2B    P2B   0  300f
CP1E    P1E   0  150f
CP1EB   P1EB  0  150f
CP2E    P2E   0  150f
CP2EB   P2EB  0  150f

.nodeset v(xcup.x)=0 v(xcup.xb)={vdd} v(xclk.late1)=0 v(xclk.late2)={vdd}

* -----------------------------------------------------------------------------
* Enable from the logic
* -----------------------------------------------------------------------------

* CLK falls at 1.6, 2.6, 3.6 and 4.6 us. The enable rises 3 ns after the
* first fall, dips in phase 1 of the next cycle, falls 3 ns after the second
* fall, rises late in phase 2 of the third cycle and falls again in phase 1.
VEN     ESRC   0  PWL(0 0  1.603u 0  1.605u {vddd}  2.2u {vddd}  2.202u 0  2.3u 0
+                   2.302u {vddd}  2.603u {vddd}  2.605u 0  3.7u 0  3.702u {vddd}
+                   4.3u {vddd}  4.302u 0)
REN     ESRC   EA  50
XEBUF   END    EA    VDDD  0  sg13g2_buf_1
XEUP    END    D     VDDD  VDDA  0  levelshift_up

* -----------------------------------------------------------------------------
* Latch and its load
* -----------------------------------------------------------------------------

XDUT    D  Q  P2  P2B  VDDA  0  retime
CQ      Q  0  50f

.tran 0.05n 5u

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.meas tran p2_rise1   when v(P2)={vdd/2} rise=1 td=1.6u
.meas tran p2_rise2   when v(P2)={vdd/2} rise=1 td=2.6u
.meas tran q_rise1    when v(Q)={vdd/2}  rise=1 td=1.6u
.meas tran q_fall2    when v(Q)={vdd/2}  fall=1 td=2.6u
.meas tran d_late     when v(D)={vdd/2}  rise=1 td=3.65u
.meas tran q_late     when v(Q)={vdd/2}  rise=1 td=3.65u
.meas tran p2_rise5   when v(P2)={vdd/2} rise=1 td=4.5u
.meas tran q_fall5    when v(Q)={vdd/2}  fall=1 td=4.05u
.meas tran q_min_hold1  min v(Q) from=2.15u to=2.59u
.meas tran q_min_hold3  min v(Q) from=4.15u to=4.59u

.meas tran q_rise_ns    param='(q_rise1-p2_rise1)*1e9'
.meas tran q_fall_ns    param='(q_fall2-p2_rise2)*1e9'
.meas tran q_late_ns    param='(q_late-d_late)*1e9'
* negative if the phase-1 change leaked through before the next phase 2
.meas tran q_next_ns    param='(q_fall5-p2_rise5)*1e9'
.meas tran hold_droop_mv  param='(vdd-min(q_min_hold1,q_min_hold3))*1e3'

.end
