comparator_tb: decision time, offset, kickback and current
* =============================================================================
* comparator_tb.sp    Comparator decision, offset, kickback and current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and reference
* -----------------------------------------------------------------------------

* The comparator has its own VDDA source so that its current is measured alone.
VDDA    VDDA   0  {vdd}
VDDC    VDDC   0  {vdd}
VDDD    VDDD   0  {vddd}

* Both comparators take a sink of the bias block, as in the converter. The
* integrator and gate-rail sinks return to VDDA so that no drain floats.
XBIAS   VDDA   0  IB2  VDDA  IB1  VDDA  bias
.nodeset v(xbias.p)={vdd-0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0

VREF    VREFS  0  1.0
RREF    VREFS  VREF  100

* -----------------------------------------------------------------------------
* Strobe from the clock path
* -----------------------------------------------------------------------------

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
* Decisions at 1 mV after large inputs of either sign
* -----------------------------------------------------------------------------

* The integrator output is a source behind 1 kohm with 10 pF, close to A2
* with its feedback capacitor. Inputs change in phase 1, strobes follow the
* CLK falls at 0.6, 1.6, 2.6, 3.6, 4.6 and 5.6 us.
VINP    INPS   0  PWL(0 1.25  1.1u 1.25  1.11u 0.999  2.1u 0.999  2.11u 1.001
+                   3.1u 1.001  3.11u 0.75  4.1u 0.75  4.11u 1.001
+                   5.1u 1.001  5.11u 0.999)
RINP    INPS   INP  1k
CINP    INP    INPS 10p

XDUT    INP  VREF  P2  D  IB1  VDDC  0  comparator
XLOAD   D    DL    VDDD  0  levelshift_down
CD      D    0     40f

* -----------------------------------------------------------------------------
* Offset, slow ramps at a 10 MHz strobe
* -----------------------------------------------------------------------------

* Up and down ramps of 20 mV in 10 us each, 0.2 mV per strobe.
VRAMP   RSRC   0  PWL(0 0.99  10u 1.01  20u 0.99)
RRAMP   RSRC   RIN  1k
CRAMP   RIN    RSRC 10p
VSTR    STR    0  PULSE(0 {vdd} 0 2n 2n 48n 100n)
RSTR    STR    STROBE2  50
XOFS    RIN  VREF  STROBE2  D2  IB2  VDDA  0  comparator
CD2     D2   0     50f

* Held at trtol 1 and a 5 ns step bound, as the converter benches are,
* because larger steps into a latch decision stopped the run.
.options trtol=1
.tran 0.5n 20u 0 5n

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.meas tran s1        when v(P2)={vdd/2} rise=1 td=1.5u
.meas tran s2        when v(P2)={vdd/2} rise=1 td=2.5u
.meas tran s4        when v(P2)={vdd/2} rise=1 td=4.5u
.meas tran s5        when v(P2)={vdd/2} rise=1 td=5.5u
.meas tran d1        when v(D)={vdd/2}  fall=1 td=1.5u
.meas tran d2        when v(D)={vdd/2}  rise=1 td=2.5u
.meas tran d4        when v(D)={vdd/2}  rise=1 td=4.5u
.meas tran d5        when v(D)={vdd/2}  fall=1 td=5.5u
.meas tran dlow1     max v(D) from=1.7u to=2.5u
.meas tran dhigh2    min v(D) from=2.7u to=3.5u
.meas tran dhigh4    min v(D) from=4.7u to=5.5u
.meas tran dlow5     max v(D) from=5.7u to=6.0u

.meas tran kick_max  max v(INP) from=2.5u to=2.7u
.meas tran kick_min  min v(INP) from=2.5u to=2.7u

.meas tran vin_up    find v(RIN) when v(D2)={vdd/2} rise=1 td=0.5u
.meas tran vin_down  find v(RIN) when v(D2)={vdd/2} fall=1 td=10u

.meas tran idd       avg i(VDDC) from=1.0u to=6.0u

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.meas tran decide_fall_ns  param='max(d1-s1,d5-s5)*1e9'
.meas tran decide_rise_ns  param='max(d2-s2,d4-s4)*1e9'
.meas tran decide_ns       param='max(decide_fall_ns,decide_rise_ns)'
* held levels: both must stay within 10 % of their rail
.meas tran held_error_v    param='max(max(dlow1,dlow5),vdd-min(dhigh2,dhigh4))'
.meas tran kick_mv         param='max(kick_max-1.001,1.001-kick_min)*1e3'
.meas tran offset_mv       param='((vin_up+vin_down)/2-1.0)*1e3'
.meas tran hysteresis_mv   param='(vin_up-vin_down)*1e3'
.meas tran vdda_ua         param='-idd*1e6'

.end
