* stretch: phase-end levels and charge of the first cycles of a conversion
* =============================================================================
* stretch.sp    Phase-end levels and cycle charge, short conversion
* =============================================================================

.include common/setup.sp
.include common/converter.sp

* =============================================================================
* Timing
* =============================================================================

* Cycle k of the conversion is phi2 from (start1 + k - 1) tclk and phi1 from
* (start1 + k - 0.5) tclk. The run stops after cycle ncycle.
.param xpos   = 0.75
.param ncycle = 6
.param start1 = {first}
.param tstop  = {(start1 + ncycle)*tclk}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads
* =============================================================================

CSNS    exc     sns     {csense(xpos)}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Values for the control block
* =============================================================================

* CH matches Cf in sample_hold, so A1 owes CH exactly C(x) Vr a phase
.csparam tclk   = {tclk}
.csparam start1 = {start1}
.csparam ncycle = {ncycle}
.csparam csens  = {csense(xpos)}
.csparam chold  = {12*(cap_carea*16.28*16.28 + 40e-18*4*16.28)}
.csparam ccomp  = {ccomp}
.csparam cref   = {cref}
.csparam chalf  = {3*cunit}
.csparam cint   = {cint}
.csparam vhigh  = {vdd}

* =============================================================================
* Analysis and figures
* =============================================================================

.tran 5n {tstop} 0 5n uic
.save v(clk) v(vref) v(exc) v(sns) v(xdut.out1) v(xdut.t) v(xdut.xint.s) v(xdut.aout)
+     v(xdut.p1) v(xdut.p2) v(xdut.d) v(xdut.crr) v(xdut.chr)
+     @n.xdut.xsh.xa1.xmt.nsg13_hv_pmos[ids] @n.xdut.xsh.xa1.xmpc2.nsg13_hv_pmos[ids]
+     @n.xdut.xsh.xa1.xmnc2.nsg13_hv_nmos[ids] @n.xdut.xsh.xa1.xmi1.nsg13_hv_pmos[ids]
+     @n.xdut.xsh.xa1.xmi2.nsg13_hv_pmos[ids]

* Every level is read against VREF 1 ns before CLK moves, so at the end of a
* phase. For cycle k: A1's charge into CH over phi2 and over phi1, against
* C(x) Vr, and the net charge that A2 took, against the charge that the
* switched capacitors owe with the decision held in that phi1.
.control
set noaskquit
run
set wr_singlescale
set wr_vecnames
let sns   = v(sns) - v(vref)
let out1  = v(xdut.out1) - v(vref)
let top   = v(xdut.t) - v(vref)
let aout  = v(xdut.aout) - v(vref)
let crsel = v(xdut.d)*v(xdut.crr)/(vhigh*vhigh)
let tail  = @n.xdut.xsh.xa1.xmt.nsg13_hv_pmos[ids]
let left  = @n.xdut.xsh.xa1.xmi1.nsg13_hv_pmos[ids]
let right = @n.xdut.xsh.xa1.xmi2.nsg13_hv_pmos[ids]
let iout  = @n.xdut.xsh.xa1.xmpc2.nsg13_hv_pmos[ids] - @n.xdut.xsh.xa1.xmnc2.nsg13_hv_nmos[ids]
wrdata stretch.dat v(clk) v(exc) sns out1 top aout v(xdut.xint.s) v(xdut.p1) v(xdut.p2) v(xdut.d) v(xdut.crr) v(xdut.chr) tail left right iout

let cx   = csens
let vr   = 1.0
let k    = 0
let last = ncycle
while k <= last
  let tend1 = (start1 + k)*tclk - 1n
  let tend2 = (start1 + k + 0.5)*tclk - 1n
  let tmid1 = (start1 + k + 0.75)*tclk
  meas tran s1 find sns at=$&tend1
  meas tran o1 find out1 at=$&tend1
  meas tran t1 find top at=$&tend1
  meas tran a1 find aout at=$&tend1
  if k > 0
    let qphi1 = chold*((oprev2 - tprev2) - (o1 - t1))*1e15
    let qnet  = cint*(a1 - aprev1)*1e15
    let qowed = (cx*vr - ccomp*vr - dprev*cref*vr - hprev*chalf*vr)*1e15
    let qerr  = qnet - qowed
    let mv = s1*1e3
    echo "phi1_end_sns_mv_$&k = $&mv"
    let mv = o1*1e3
    echo "phi1_end_out1_mv_$&k = $&mv"
    let mv = t1*1e3
    echo "phi1_end_t_mv_$&k = $&mv"
    let mv = a1*1e3
    echo "phi1_end_aout_mv_$&k = $&mv"
    echo "a1_phi1_fc_$&k = $&qphi1"
    echo "net_fc_$&k = $&qnet"
    echo "owed_fc_$&k = $&qowed"
    echo "net_error_fc_$&k = $&qerr"
  end
  if k < last
    meas tran s2 find sns at=$&tend2
    meas tran o2 find out1 at=$&tend2
    meas tran t2 find top at=$&tend2
    meas tran a2 find aout at=$&tend2
    meas tran dh find crsel at=$&tmid1
    meas tran ch find v(xdut.chr) at=$&tmid1
    let kn    = k + 1
    let qphi2 = chold*((o2 - t2) - (o1 - t1))*1e15
    let qlack = qphi2 - cx*vr*1e15
    let dprev = dh gt 0.5
    let hprev = ch gt 1.0
    let mv = s2*1e3
    echo "phi2_end_sns_mv_$&kn = $&mv"
    let mv = o2*1e3
    echo "phi2_end_out1_mv_$&kn = $&mv"
    let mv = t2*1e3
    echo "phi2_end_t_mv_$&kn = $&mv"
    let mv = a2*1e3
    echo "phi2_end_aout_mv_$&kn = $&mv"
    echo "a1_phi2_fc_$&kn = $&qphi2"
    echo "a1_phi2_error_fc_$&kn = $&qlack"
    echo "decision_$&kn = $&dprev"
    let oprev2 = o2
    let tprev2 = t2
  end
  let aprev1 = a1
  let k = k + 1
end
let tfrom = (start1 + last - 1)*tclk
let tto   = (start1 + last)*tclk
meas tran tlow min tail from=$&tfrom to=$&tto
meas tran thigh max tail from=$&tfrom to=$&tto
let ua = tlow*1e6
echo "a1_tail_min_ua = $&ua"
let ua = thigh*1e6
echo "a1_tail_max_ua = $&ua"
.endc

.end
