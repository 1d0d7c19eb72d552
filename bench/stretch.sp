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
* (start1 + k - 0.5) tclk. The run stops just after the edge that ends cycle
* ncycle.
.param xpos   = 0.75
.param ncycle = 6
.param start1 = {first}
.param tstop  = {(start1 + ncycle)*tclk + 10n}

VSTART  start_s 0       PWL(0 0 {(start1-0.6)*tclk} 0 {(start1-0.6)*tclk+2n} {vddd} {(start1+0.4)*tclk} {vddd} {(start1+0.4)*tclk+2n} 0)
RSTART  start_s start   50

* =============================================================================
* Sensor with pads
* =============================================================================

CSNS    exc     sns     {csense(xpos)}
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* =============================================================================
* Analysis and figures
* =============================================================================

* CH matches Cf in sample_hold, so A1 owes CH exactly C(x) Vr a phase.
.meas tran csense_farad param='csense(xpos)'
.meas tran chold_farad  param='12*(cap_carea*16.28*16.28 + 40e-18*4*16.28)'
.meas tran ccomp_farad  param='ccomp'
.meas tran cref_farad   param='cref'
.meas tran chalf_farad  param='3*cunit'
.meas tran cint_farad   param='cint'
.meas tran start_time   param='start1*tclk'

.tran 5n {tstop} 0 5n uic
.save v(clk) v(vref) v(sns) v(xdut.out1) v(xdut.t) v(xdut.aout) v(xdut.d) v(xdut.crr) v(xdut.chr)
+     @n.xdut.xsh.xa1.xmt.nsg13_hv_pmos[ids] @n.xdut.xsh.xa1.xmpc2.nsg13_hv_pmos[ids]
+     @n.xdut.xsh.xa1.xmnc2.nsg13_hv_nmos[ids]

* A1's output current is the difference of its two output cascodes
.control
run
set wr_singlescale
set wr_vecnames
let clk  = v(clk)
let ref  = v(vref)
let sns  = v(sns)
let out1 = v(xdut.out1)
let top  = v(xdut.t)
let aout = v(xdut.aout)
let d    = v(xdut.d)
let crr  = v(xdut.crr)
let chr  = v(xdut.chr)
let tail = @n.xdut.xsh.xa1.xmt.nsg13_hv_pmos[ids]
let iout = @n.xdut.xsh.xa1.xmpc2.nsg13_hv_pmos[ids] - @n.xdut.xsh.xa1.xmnc2.nsg13_hv_nmos[ids]
wrdata stretch.dat clk ref sns out1 top aout d crr chr tail iout
.endc

.end
