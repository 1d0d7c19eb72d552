A2 loop gain in integration, hold and reset
* =============================================================================
* loop_int.sp    A2 return ratio, integration, hold and reset
* =============================================================================

Vdda vdda 0 {vdd}

* -----------------------------------------------------------------------------
* Capacitor arrays of 400 fF cap_cmim units
* -----------------------------------------------------------------------------

.subckt loop_int_unit TOP BOT
XC TOP BOT cap_cmim w=16.28u l=16.28u
.ends loop_int_unit

.subckt loop_int_four TOP BOT
X1 TOP BOT loop_int_unit
X2 TOP BOT loop_int_unit
X3 TOP BOT loop_int_unit
X4 TOP BOT loop_int_unit
.ends loop_int_four

* Ci, 24 units from S (top) to OUT
.subckt loop_int_ci S OUT
X1 S OUT loop_int_four
X2 S OUT loop_int_four
X3 S OUT loop_int_four
X4 S OUT loop_int_four
X5 S OUT loop_int_four
X6 S OUT loop_int_four
.ends loop_int_ci

* CH (12 units) to the A1 output, Cc (about 2 pF), Cr and Ch to their bottoms
.subckt loop_int_tnode T A1OUT BOT
XH1 T A1OUT loop_int_four
XH2 T A1OUT loop_int_four
XH3 T A1OUT loop_int_four
XC1 T BOT loop_int_four
XC2 T BOT loop_int_unit
XR1 T BOT loop_int_four
XR2 T BOT loop_int_unit
XR3 T BOT loop_int_unit
XK1 T BOT loop_int_unit
XK2 T BOT loop_int_unit
XK3 T BOT loop_int_unit
.ends loop_int_tnode

* The comparator input is taken as 50 fF until the comparator is characterized
.subckt loop_int_cmp IN
XC IN 0 cap_cmim w=5.7u l=5.7u
.ends loop_int_cmp

* -----------------------------------------------------------------------------
* Integration (phi1): Ci, T on S with CH, Cc, Cr and Ch
* -----------------------------------------------------------------------------

* Every copy has its own VREF source and 100 ohm, so that no AC current of one
* copy reaches another.
Vrsi  vrsi  0 1.0
Rri   vrsi  vri 100
Xbi   vdda 0 ibsi ibi ibci ibgi bias
XLsi  ibsi ibsi vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLci  ibci ibci vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgi   vri raili ibgi vdda 0 gaterail
Xai   vri si pg ibi vdda 0 ota_int

* Loop probes
Vpg   qg pg dc 0 ac 1
Ipg   0 qg dc 0 ac 0

* Ci, reset switch open, comparator on OUT
XCii  si qg loop_int_ci
XMRi  si 0 qg 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcpi  qg loop_int_cmp
Cwqi  qg 0 60f
Cwsi  si 0 20f

* T switches with dummies, T on S. A1 sits in reset and is taken as an AC ground.
XMTVi ti 0 vri 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDi ti raili ti 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSi ti raili si 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMSDi si 0 si 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Va1i  a1i 0 1.0
XTi   ti a1i 0 loop_int_tnode
Cwti  ti 0 40f

* DC path that holds OUT at VREF
Vlvi  qg lvi dc 0
Llvi  lvi si 1G

* -----------------------------------------------------------------------------
* Hold (phi2): Ci alone on S, T on VREF
* -----------------------------------------------------------------------------

Vrsh  vrsh  0 1.0
Rrh   vrsh  vrh 100
Xbh   vdda 0 ibsh ibh ibch ibgh bias
XLsh  ibsh ibsh vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLch  ibch ibch vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgh   vrh railh ibgh vdda 0 gaterail
Xah   vrh sh ph ibh vdda 0 ota_int

* Loop probes
Vph   qh ph dc 0 ac 1
Iph   0 qh dc 0 ac 0

* Ci, reset switch open, comparator on OUT
XCih  sh qh loop_int_ci
XMRh  sh 0 qh 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcph  qh loop_int_cmp
Cwqh  qh 0 60f
Cwsh  sh 0 20f

* T switches with dummies, T on VREF
XMTVh th railh vrh 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDh th 0 th 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSh th 0 sh 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMSDh sh railh sh 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Va1h  a1h 0 1.4
XTh   th a1h 0 loop_int_tnode
Cwth  th 0 40f

* DC path that holds OUT at VREF
Vlvh  qh lvh dc 0
Llvh  lvh sh 1G

* -----------------------------------------------------------------------------
* Reset in phi1: Ci shorted, T on S
* -----------------------------------------------------------------------------

Vrsr  vrsr  0 1.0
Rrr   vrsr  vrr 100
Xbr   vdda 0 ibsr ibr ibcr ibgr bias
XLsr  ibsr ibsr vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLcr  ibcr ibcr vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgr   vrr railr ibgr vdda 0 gaterail
Xar   vrr sr pr ibr vdda 0 ota_int

* Loop probes
Vpr   qr pr dc 0 ac 1
Ipr   0 qr dc 0 ac 0

* Ci shorted by the reset switch at VDDA, comparator on OUT
XCir  sr qr loop_int_ci
XMRr  sr vdda qr 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcpr  qr loop_int_cmp
Cwqr  qr 0 60f
Cwsr  sr 0 20f

* T switches with dummies, T on S
XMTVr tr 0 vrr 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDr tr railr tr 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSr tr railr sr 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMSDr sr 0 sr 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Va1r  a1r 0 1.0
XTr   tr a1r 0 loop_int_tnode
Cwtr  tr 0 40f

* -----------------------------------------------------------------------------
* Reset in phi2: Ci shorted, T on VREF, nothing else on S
* -----------------------------------------------------------------------------

Vrsz  vrsz  0 1.0
Rrz   vrsz  vrz 100
Xbz   vdda 0 ibsz ibz ibcz ibgz bias
XLsz  ibsz ibsz vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLcz  ibcz ibcz vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgz   vrz railz ibgz vdda 0 gaterail
Xaz   vrz sz pz ibz vdda 0 ota_int

* Loop probes
Vpz   qz pz dc 0 ac 1
Ipz   0 qz dc 0 ac 0

* Ci shorted by the reset switch at VDDA, comparator on OUT
XCiz  sz qz loop_int_ci
XMRz  sz vdda qz 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcpz  qz loop_int_cmp
Cwqz  qz 0 60f
Cwsz  sz 0 20f

* T switches with dummies, T on VREF
XMTVz tz railz vrz 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDz tz 0 tz 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSz tz 0 sz 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMSDz sz railz sz 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Va1z  a1z 0 1.4
XTz   tz a1z 0 loop_int_tnode
Cwtz  tz 0 40f

* Operating point hints, because the kit's hv MOS can miss the DC solution of
* the larger decks without them
.nodeset v(xbi.p)={vdd-0.85} v(xbi.n1)=0.7 v(xbi.vcn)=1.8 v(xbi.n3)=0.8 v(xbi.su)=0
.nodeset v(xbh.p)={vdd-0.85} v(xbh.n1)=0.7 v(xbh.vcn)=1.8 v(xbh.n3)=0.8 v(xbh.su)=0
.nodeset v(xbr.p)={vdd-0.85} v(xbr.n1)=0.7 v(xbr.vcn)=1.8 v(xbr.n3)=0.8 v(xbr.su)=0
.nodeset v(xbz.p)={vdd-0.85} v(xbz.n1)=0.7 v(xbz.vcn)=1.8 v(xbz.n3)=0.8 v(xbz.su)=0

* -----------------------------------------------------------------------------
* Return ratios
* -----------------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames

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
