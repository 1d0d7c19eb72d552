phi1_residue: charge left on T at the end of phi1, signal path without logic
* =============================================================================
* phi1_residue.sp    Integrator phi1 settling residue and step ratio
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* Each cycle is phi2 (CLK low, tlow) then phi1 (CLK high, thigh). A reference
* run stretches phi1 to 4.5 us, and the residue is the difference of the held
* steps of the two runs, so the fixed charges (injection, offsets) cancel.
.param tlow   = 500n
.param thigh  = 500n
.param tclk   = {tlow + thigh}
.param tstart = 6u
.param xhigh  = 1
.param ncycle = 4

* sensor and array values at this corner
.param c0     = 2p
.param alpha  = 0.64
.param cs1    = {c0}
.param cs3    = {c0*(1-alpha*0.75)/(1-0.75)}
.param csense = {xhigh*cs3 + (1-xhigh)*cs1}
.param cunit  = {cap_carea*16.28*16.28 + 40e-18*4*16.28}
.param ctrim  = {cap_carea*2.53*2.53 + 40e-18*4*2.53}
.param code   = {max(0, min(63, floor((c0 - 12f - 4*cunit)/ctrim + 0.5)))}
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}
.param bit4   = {floor(code/16) - 2*floor(code/32)}
.param bit5   = {floor(code/32) - 2*floor(code/64)}

* -----------------------------------------------------------------------------
* Supplies, reference and clock
* -----------------------------------------------------------------------------

VDDA    vdda_s  0       PWL(0 0 1u {vdd})
RDDA    vdda_s  vdda    0.5
CDDA    vdda    0       1n
VDDD    vddd_s  0       PWL(0 0 1u {vddd})
RDDD    vddd_s  vddd    0.5
CDDD    vddd    0       1n
VREF    vref_s  0       PWL(0 0 1u 1.0)
RREF    vref_s  vref    100

* CLK stays low (phi2) until tstart, while the bias starts
VCLK    clk_s   0       PULSE(0 {vddd} {tstart+tlow} 2n 2n {thigh-2n} {tclk})
RCLK    clk_s   clk     50

* on-chip VREF decoupling, 10 units of 400 fF
XCDR1   vref    0       cap_cmim w=16.28u l=16.28u
XCDR2   vref    0       cap_cmim w=16.28u l=16.28u
XCDR3   vref    0       cap_cmim w=16.28u l=16.28u
XCDR4   vref    0       cap_cmim w=16.28u l=16.28u
XCDR5   vref    0       cap_cmim w=16.28u l=16.28u
XCDR6   vref    0       cap_cmim w=16.28u l=16.28u
XCDR7   vref    0       cap_cmim w=16.28u l=16.28u
XCDR8   vref    0       cap_cmim w=16.28u l=16.28u
XCDR9   vref    0       cap_cmim w=16.28u l=16.28u
XCDR10  vref    0       cap_cmim w=16.28u l=16.28u

* -----------------------------------------------------------------------------
* Fixed enables
* -----------------------------------------------------------------------------

* The decision alternates every cycle and changes late in phi2, after the
* reset. The integrator is cleared in every phi2 between the read of the held
* output (0.5 tlow) and the decision change, so every phi1 starts from the
* same level.
VDEC    d_s     0       PULSE(0 {vdd} {tstart+0.9*tlow} 2n 2n {tclk-2n} {2*tclk})
RDEC    d_s     d       50
VRST    rst_s   0       PWL(0 {vdd} {tstart+0.8*tlow} {vdd} {tstart+0.8*tlow+2n} 0
+                           {tstart+tclk+0.55*tlow} 0 {tstart+tclk+0.55*tlow+2n} {vdd}
+                           {tstart+tclk+0.8*tlow} {vdd} {tstart+tclk+0.8*tlow+2n} 0
+                           {tstart+2*tclk+0.55*tlow} 0) r={tstart+tclk+0.55*tlow}
RRST    rst_s   rst     50
VCREN   cren_s  0       {vdd}
RCREN   cren_s  cr_en   50
VCHEN   chen_s  0       0
RCHEN   chen_s  ch_en   50

VT0     t0_s    0       {vdd*bit0}
RT0     t0_s    tr0     50
VT1     t1_s    0       {vdd*bit1}
RT1     t1_s    tr1     50
VT2     t2_s    0       {vdd*bit2}
RT2     t2_s    tr2     50
VT3     t3_s    0       {vdd*bit3}
RT3     t3_s    tr3     50
VT4     t4_s    0       {vdd*bit4}
RT4     t4_s    tr4     50
VT5     t5_s    0       {vdd*bit5}
RT5     t5_s    tr5     50

* -----------------------------------------------------------------------------
* Signal path
* -----------------------------------------------------------------------------

XBIAS   vdda  0     ibsh  ibint ibcmp ibgr  bias
XRAIL   vref  rail  ibgr  vdda  0     gaterail
XLSCK   clk   clka  vddd  vdda  0     levelshift_up
XCLK    clka  p1    p1b   p2    p2b   p1e   p1eb  p2e   p2eb  vdda  0     clockgen
XSH     exc   sns   t     vref  rail  p1    p1b   p2    p2b   ibsh  vdda  0     sample_hold
XINT    t     aout  aout  vref  rail  tr5   tr4   tr3   tr2   tr1   tr0   d     cr_en ch_en rst
+       p1    p1b   p2    p2b   p1e   p1eb  p2e   p2eb  ibint vdda  0     integrator
XCMP    aout  vref  p2    dcmp  ibcmp vdda  0     comparator

* estimated wire loads at the integrator pins
CWT     t       0       40f
CWOUT   aout    0       60f

* Ci at this corner in pF, read by the control block
VCI     ci      0       {24*cunit*1e12}

* sensor with pads
CSNS    exc     sns     {csense}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

* The residue is a difference of millivolt steps, so the tolerance is tighter
* than in the converter benches.
.options reltol=1e-4
.tran 1n {tstart + (ncycle+0.5)*tclk} 0 5n uic
.save v(aout) v(vref) v(ci)

* Four runs: x = 0.75 and 0, each with phi1 of 500 ns and 4.5 us. Cycle 2
* has the decision set and cycle 3 clear. A step is the held output in the
* next phi2 less the held output just before phi1, both against VREF, which
* moves by millivolts while A1 drives the sample through the VREF source.
.control
set noaskquit
let steps = vector(8)
let ci = vector(1)
let k = 0
foreach xh 1 0
  foreach th 500n 4500n
    alterparam xhigh = $xh
    alterparam thigh = $th
    reset
    run
    let tc = 500n + $th
    let held = v(aout) - v(vref)
    foreach n 2 3
      let tb = 6u + $n*tc + 492n
      let ta = 6u + ($n+1)*tc + 250n
      meas tran vb find held at=$&tb
      meas tran va find held at=$&ta
      let const.steps[k] = va - vb
      let k = k + 1
    end
    meas tran ci_pf find v(ci) at=1u
    let const.ci[0] = ci_pf*1e-12
    destroy all
  end
end
setplot const
print steps

* steps[]: x 0.75 short d1 d0, long d1 d0, then x 0 likewise
let residue_x075_d0 = ci*(steps[3] - steps[1])*1e15
let residue_x075_d1 = ci*(steps[2] - steps[0])*1e15
let residue_x0_d0 = ci*(steps[7] - steps[5])*1e15
let residue_x0_d1 = ci*(steps[6] - steps[4])*1e15
let ratio = (steps[1] - steps[5])/(steps[1] - steps[0])
let ratio_settled = (steps[3] - steps[7])/(steps[3] - steps[2])
let step_x075_mv = steps[1]*1e3
echo "step_x075_mv = $&step_x075_mv"
echo "residue_x075_fc = $&residue_x075_d0"
echo "residue_x075_cr_fc = $&residue_x075_d1"
echo "residue_x0_fc = $&residue_x0_d0"
echo "residue_x0_cr_fc = $&residue_x0_d1"
echo "ratio = $&ratio"
echo "ratio_settled = $&ratio_settled"
.endc

.end
