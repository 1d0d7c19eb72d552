clockgen_tb: two-phase clock generator at 1 MHz
* =============================================================================
* clockgen_tb.sp    Phase gaps, early phases and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and clock path
* -----------------------------------------------------------------------------

* The clock generator has its own VDDA source so that its current is measured
* without the level shifter.
VDDA    VDDA   0  {vdd}
VDDCG   VDDCG  0  {vdd}
VDDD    VDDD   0  {vddd}
VCLK    SRC    0  PULSE(0 {vddd} 100n 2n 2n 498n 1u)
RCLK    SRC    A  50

XDRIVE  CLKD   A     VDDD  0  sg13g2_buf_1
XUP     CLKD   CLK   VDDD  VDDA  0  levelshift_up

* -----------------------------------------------------------------------------
* Clock generator and switch loads
* -----------------------------------------------------------------------------

XDUT  CLK P1 P1B P2 P2B P1E P1EB P2E P2EB VDDCG 0  clockgen

* Start in phase 2 (CLK low), because the cross-coupled NOR pair and the
* level shifter latch can leave the operating point without a solution.
.nodeset v(xup.x)=0 v(xup.xb)={vdd} v(xdut.late1)=0 v(xdut.late2)={vdd}

CP1    P1    0  300f
CP1B   P1B   0  300f
CP2    P2    0  300f
CP2B   P2B   0  300f
CP1E   P1E   0  150f
CP1EB  P1EB  0  150f
CP2E   P2E   0  150f
CP2EB  P2EB  0  150f

* -----------------------------------------------------------------------------
* Edges of the second cycle (CLK rises at 1.1 us, falls at 1.6 us)
* -----------------------------------------------------------------------------

.tran 0.05n 3.1u

.meas tran clk_rise   when v(CLK)={vdd/2}  rise=1 td=1.05u
.meas tran clk_fall   when v(CLK)={vdd/2}  fall=1 td=1.55u

* CLK rise: phase 2 off, then phase 1 on
.meas tran p2_off     when v(P2)={vdd/2}   fall=1 td=1.05u
.meas tran p2b_off    when v(P2B)={vdd/2}  rise=1 td=1.05u
.meas tran p2e_off    when v(P2E)={vdd/2}  fall=1 td=1.05u
.meas tran p2eb_off   when v(P2EB)={vdd/2} rise=1 td=1.05u
.meas tran p1_on      when v(P1)={vdd/2}   rise=1 td=1.05u
.meas tran p1b_on     when v(P1B)={vdd/2}  fall=1 td=1.05u
.meas tran p1e_on     when v(P1E)={vdd/2}  rise=1 td=1.05u
.meas tran p1eb_on    when v(P1EB)={vdd/2} fall=1 td=1.05u

* CLK fall: phase 1 off, then phase 2 on
.meas tran p1_off     when v(P1)={vdd/2}   fall=1 td=1.55u
.meas tran p1b_off    when v(P1B)={vdd/2}  rise=1 td=1.55u
.meas tran p1e_off    when v(P1E)={vdd/2}  fall=1 td=1.55u
.meas tran p1eb_off   when v(P1EB)={vdd/2} rise=1 td=1.55u
.meas tran p2_on      when v(P2)={vdd/2}   rise=1 td=1.55u
.meas tran p2b_on     when v(P2B)={vdd/2}  fall=1 td=1.55u
.meas tran p2e_on     when v(P2E)={vdd/2}  rise=1 td=1.55u
.meas tran p2eb_on    when v(P2EB)={vdd/2} fall=1 td=1.55u

.meas tran idd        avg  i(VDDCG) from=1.05u to=3.05u

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* gap: last edge of one phase turning off to first edge of the other turning on
.meas tran gap21_ns   param='(min(p1_on,p1b_on)-max(p2_off,p2b_off))*1e9'
.meas tran gap12_ns   param='(min(p2_on,p2b_on)-max(p1_off,p1b_off))*1e9'
.meas tran gap_ns     param='min(gap21_ns,gap12_ns)'

* early phases: how much sooner they turn off, and how much later they turn on
.meas tran lead1_ns   param='min(p1_off-p1e_off,p1b_off-p1eb_off)*1e9'
.meas tran lead2_ns   param='min(p2_off-p2e_off,p2b_off-p2eb_off)*1e9'
.meas tran lead_ns    param='min(lead1_ns,lead2_ns)'
.meas tran lag1_ns    param='min(p1e_on-p1_on,p1eb_on-p1b_on)*1e9'
.meas tran lag2_ns    param='min(p2e_on-p2_on,p2eb_on-p2b_on)*1e9'
.meas tran lag_ns     param='min(lag1_ns,lag2_ns)'

.meas tran p1_delay_ns  param='(p1_on-clk_rise)*1e9'
.meas tran p2_delay_ns  param='(p2_on-clk_fall)*1e9'
.meas tran vdda_ua      param='-idd*1e6'

.end
