A2 loop gain in integration, hold and reset
* =============================================================================
* loop_int.sp    A2 return ratio, integration, hold and reset
* =============================================================================

* The integrator cell is the one under test (the drawn and extracted core
* where a layout exists). The other blocks are included here, and a
* configuration that lists them uses its own copies.
.include ../circuit/bias.sp
.include ../circuit/gaterail.sp
.include ../circuit/comparator.sp
.include ../circuit/sample_hold.sp
.include ../circuit/ota_sh.sp
.include common/loop_case.sp

Vdda vdda 0 {vdd}

* -----------------------------------------------------------------------------
* Integration (phi1): Ci, T on S with CH, Cc, Cr and Ch, A1 in reset
* -----------------------------------------------------------------------------

Xgi   a1i a1i pg qg ti snsi vdda vdda 0 0 vdda 0 loop_case
Vpg   qg pg dc 0 ac 1
Ipg   0 qg dc 0 ac 0

* DC path from the Ci side to S through T, open at every frequency of interest
Llvi  qg ti 1G

* -----------------------------------------------------------------------------
* Hold (phi2): Ci alone on S, T on VREF, comparator strobing
* -----------------------------------------------------------------------------

* S has no DC path here but the leakage of the open reset and T switches, and
* A2 holds it through the reset switch's leakage.
Xgh   a1h a1h ph qh th snsh vdda 0 vdda vdda 0 0 loop_case
Vph   qh ph dc 0 ac 1
Iph   0 qh dc 0 ac 0

* -----------------------------------------------------------------------------
* Reset in phi1: Ci shorted, T on S
* -----------------------------------------------------------------------------

Xgr   a1r a1r pr qr tr snsr vdda vdda 0 0 vdda vdda loop_case
Vpr   qr pr dc 0 ac 1
Ipr   0 qr dc 0 ac 0

* -----------------------------------------------------------------------------
* Reset in phi2: Ci shorted, T on VREF, nothing else on S
* -----------------------------------------------------------------------------

Xgz   a1z a1z pz qz tz snsz vdda 0 vdda vdda 0 vdda loop_case
Vpz   qz pz dc 0 ac 1
Ipz   0 qz dc 0 ac 0

* Operating point hints, because the kit's hv MOS can miss the DC solution of
* the larger decks without them
.nodeset v(xgi.xbias.p)={vdd-0.85} v(xgi.xbias.n1)=0.7 v(xgi.xbias.vcn)=1.8 v(xgi.xbias.n3)=0.8 v(xgi.xbias.su)=0
.nodeset v(xgh.xbias.p)={vdd-0.85} v(xgh.xbias.n1)=0.7 v(xgh.xbias.vcn)=1.8 v(xgh.xbias.n3)=0.8 v(xgh.xbias.su)=0
.nodeset v(xgr.xbias.p)={vdd-0.85} v(xgr.xbias.n1)=0.7 v(xgr.xbias.vcn)=1.8 v(xgr.xbias.n3)=0.8 v(xgr.xbias.su)=0
.nodeset v(xgz.xbias.p)={vdd-0.85} v(xgz.xbias.n1)=0.7 v(xgz.xbias.vcn)=1.8 v(xgz.xbias.n3)=0.8 v(xgz.xbias.su)=0

* -----------------------------------------------------------------------------
* Return ratios
* -----------------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Output levels at the operating point
op
let out_integrate = v(pg)
let out_hold      = v(ph)
let out_reset     = v(pr)
let out_reset_p2  = v(pz)
echo "out_integrate_v = $&out_integrate"
echo "out_hold_v = $&out_hold"
echo "out_reset_v = $&out_reset"
echo "out_reset_p2_v = $&out_reset_p2"

* Voltage injection at every cut, then current injection
ac dec 40 10 1g
set voltage_plot = $curplot
let tv_integrate = -v(pg) / v(qg)
let tv_hold      = -v(ph) / v(qh)
let tv_reset     = -v(pr) / v(qr)
let tv_reset_p2  = -v(pz) / v(qz)

* Current injection
alter @vpg[acmag] = 0
alter @vph[acmag] = 0
alter @vpr[acmag] = 0
alter @vpz[acmag] = 0
alter @ipg[acmag] = 1
alter @iph[acmag] = 1
alter @ipr[acmag] = 1
alter @ipz[acmag] = 1
ac dec 40 10 1g
let ti_integrate = i(vpg) / (1 - i(vpg))
let ti_hold      = i(vph) / (1 - i(vph))
let ti_reset     = i(vpr) / (1 - i(vpr))
let ti_reset_p2  = i(vpz) / (1 - i(vpz))

* Middlebrook's combination of the two
let tv_integrate = {$voltage_plot}.tv_integrate
let tv_hold      = {$voltage_plot}.tv_hold
let tv_reset     = {$voltage_plot}.tv_reset
let tv_reset_p2  = {$voltage_plot}.tv_reset_p2
let loop_integrate = (tv_integrate * ti_integrate - 1) / (tv_integrate + ti_integrate + 2)
let loop_hold      = (tv_hold * ti_hold - 1) / (tv_hold + ti_hold + 2)
let loop_reset     = (tv_reset * ti_reset - 1) / (tv_reset + ti_reset + 2)
let loop_reset_p2  = (tv_reset_p2 * ti_reset_p2 - 1) / (tv_reset_p2 + ti_reset_p2 + 2)
wrdata loop_integrate.dat loop_integrate
wrdata loop_hold.dat loop_hold
wrdata loop_reset.dat loop_reset
wrdata loop_reset_p2.dat loop_reset_p2

* Design figures
let mag_integrate   = mag(loop_integrate)
let phase_integrate = 180 + 180 / pi * cph(loop_integrate)
let mag_hold        = mag(loop_hold)
let phase_hold      = 180 + 180 / pi * cph(loop_hold)
let mag_reset       = mag(loop_reset)
let phase_reset     = 180 + 180 / pi * cph(loop_reset)
let mag_reset_p2    = mag(loop_reset_p2)
let phase_reset_p2  = 180 + 180 / pi * cph(loop_reset_p2)
meas ac ugfchk_int_hz when mag_integrate=1
meas ac pmchk_int_deg find phase_integrate at=ugfchk_int_hz
meas ac ugfchk_hold_hz when mag_hold=1
meas ac pmchk_hold_deg find phase_hold at=ugfchk_hold_hz
meas ac ugfchk_reset_hz when mag_reset=1
meas ac pmchk_reset_deg find phase_reset at=ugfchk_reset_hz
meas ac ugfchk_rst2_hz when mag_reset_p2=1
meas ac pmchk_rst2_deg find phase_reset_p2 at=ugfchk_rst2_hz
let low_integrate = real(loop_integrate[0])
let low_hold      = real(loop_hold[0])
let low_reset     = real(loop_reset[0])
let low_reset_p2  = real(loop_reset_p2[0])
echo "loop_integrate_low = $&low_integrate"
echo "loop_hold_low = $&low_hold"
echo "loop_reset_low = $&low_reset"
echo "loop_reset_p2_low = $&low_reset_p2"
.endc

.end
