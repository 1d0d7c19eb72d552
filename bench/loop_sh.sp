A1 loop gain in the transfer and reset phases
* =============================================================================
* loop_sh.sp    A1 return ratio, transfer and reset phases
* =============================================================================

Vdda vdda 0 {vdd}

* -----------------------------------------------------------------------------
* Capacitor arrays of 400 fF cap_cmim units
* -----------------------------------------------------------------------------

.subckt loop_sh_unit TOP BOT
XC TOP BOT cap_cmim w=16.28u l=16.28u
.ends loop_sh_unit

.subckt loop_sh_four TOP BOT
X1 TOP BOT loop_sh_unit
X2 TOP BOT loop_sh_unit
X3 TOP BOT loop_sh_unit
X4 TOP BOT loop_sh_unit
.ends loop_sh_four

* -----------------------------------------------------------------------------
* Transfer phase (phi2), x = 0: Cf from OUT to SNS, CH to T on VREF
* -----------------------------------------------------------------------------

* Every copy has its own VREF source and 100 ohm, so that no AC current of one
* copy reaches another.
Vrst  vrst  0 1.0
Rrt   vrst  vrt 100
Xbt   vdda 0 ibt ibit ibct ibgt bias
XLit  ibit ibit vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLct  ibct ibct vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgt   vrt railt ibgt vdda 0 gaterail
Xat   vrt snst pt ibt vdda 0 ota_sh

* Loop probes
Vpt   qt pt dc 0 ac 1
Ipt   0 qt dc 0 ac 0

* Cf and CH, bottom plates on OUT
XCft1 snst qt loop_sh_four
XCft2 snst qt loop_sh_four
XCft3 snst qt loop_sh_four
XCht1 tt qt loop_sh_four
XCht2 tt qt loop_sh_four
XCht3 tt qt loop_sh_four
Cwqt  qt 0 90f

* Reset switch open, its dummy on SNS conducting
XMRt  qt 0 snst 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMDt  snst railt snst 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Sensor at x = 0 with its pads, EXC switched to VSS
Csnt  snst exct 2p
Cpst  snst 0 1p
Cpet  exct 0 1p
XMEt  exct vdda 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwst  snst 0 20f

* T on VREF through its switch, with Cc, Cr and Ch bottoms at VSS
XMTVt tt railt vrt 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDt tt 0 tt 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSt tt 0 vrt 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCct1 tt 0 loop_sh_four
XCct2 tt 0 loop_sh_unit
XCrt1 tt 0 loop_sh_four
XCrt2 tt 0 loop_sh_unit
XCrt3 tt 0 loop_sh_unit
XCkt1 tt 0 loop_sh_unit
XCkt2 tt 0 loop_sh_unit
XCkt3 tt 0 loop_sh_unit
Cwtt  tt 0 40f

* DC path that holds OUT at VREF + C(0) Vr / Cf
Vlvt  qt lvt dc 0.417
Llvt  lvt snst 1G

* -----------------------------------------------------------------------------
* Transfer phase at x = 0.75, lowest feedback factor
* -----------------------------------------------------------------------------

Vrsf  vrsf  0 1.0
Rrf   vrsf  vrf 100
Xbf   vdda 0 ibf ibif ibcf ibgf bias
XLif  ibif ibif vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLcf  ibcf ibcf vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgf   vrf railf ibgf vdda 0 gaterail
Xaf   vrf snsf pf ibf vdda 0 ota_sh

* Loop probes
Vpf   qf pf dc 0 ac 1
Ipf   0 qf dc 0 ac 0

* Cf and CH, bottom plates on OUT
XCff1 snsf qf loop_sh_four
XCff2 snsf qf loop_sh_four
XCff3 snsf qf loop_sh_four
XChf1 tf qf loop_sh_four
XChf2 tf qf loop_sh_four
XChf3 tf qf loop_sh_four
Cwqf  qf 0 90f

* Reset switch open, its dummy on SNS conducting
XMRf  qf 0 snsf 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMDf  snsf railf snsf 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Sensor at x = 0.75 with its pads, EXC switched to VSS
Csnf  snsf excf 4.16p
Cpsf  snsf 0 1p
Cpef  excf 0 1p
XMEf  excf vdda 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwsf  snsf 0 20f

* T on VREF through its switch, with Cc, Cr and Ch bottoms at VSS
XMTVf tf railf vrf 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDf tf 0 tf 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSf tf 0 vrf 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCcf1 tf 0 loop_sh_four
XCcf2 tf 0 loop_sh_unit
XCrf1 tf 0 loop_sh_four
XCrf2 tf 0 loop_sh_unit
XCrf3 tf 0 loop_sh_unit
XCkf1 tf 0 loop_sh_unit
XCkf2 tf 0 loop_sh_unit
XCkf3 tf 0 loop_sh_unit
Cwtf  tf 0 40f

* DC path that holds OUT at VREF + C(0.75) Vr / Cf
Vlvf  qf lvf dc 0.867
Llvf  lvf snsf 1G

* -----------------------------------------------------------------------------
* Reset phase (phi1): OUT tied to SNS through the reset switch, T on S
* -----------------------------------------------------------------------------

Vrsr  vrsr  0 1.0
Rrr   vrsr  vrr 100
Xbr   vdda 0 ibr ibir ibcr ibgr bias
XLir  ibir ibir vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLcr  ibcr ibcr vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xgr   vrr railr ibgr vdda 0 gaterail
Xar   vrr snsr pr ibr vdda 0 ota_sh

* Loop probes
Vpr   qr pr dc 0 ac 1
Ipr   0 qr dc 0 ac 0

* Cf and CH, bottom plates on OUT
XCfr1 snsr qr loop_sh_four
XCfr2 snsr qr loop_sh_four
XCfr3 snsr qr loop_sh_four
XChr1 tr qr loop_sh_four
XChr2 tr qr loop_sh_four
XChr3 tr qr loop_sh_four
Cwqr  qr 0 90f

* Reset switch closed from RAIL, dummy open
XMRr  qr railr snsr 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMDr  snsr 0 snsr 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Sensor at x = 0 with its pads, EXC back on VREF
Csnr  snsr excr 2p
Cpsr  snsr 0 1p
Cper  excr 0 1p
XMEr  excr vdda vrr 0 sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cwsr  snsr 0 20f

* T on S through its switch. A2 output is taken as an AC ground (Vsr), and a
* 1 GH path to VREF gives S its DC level.
XMTVr tr 0 vrr 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTDr tr railr tr 0 sg13_hv_nmos w=1.25u l=0.45u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMTSr tr railr sr 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCcr1 tr 0 loop_sh_four
XCcr2 tr 0 loop_sh_unit
XCrr1 tr 0 loop_sh_four
XCrr2 tr 0 loop_sh_unit
XCrr3 tr 0 loop_sh_unit
XCkr1 tr 0 loop_sh_unit
XCkr2 tr 0 loop_sh_unit
XCkr3 tr 0 loop_sh_unit
Cwtr  tr 0 40f
Vsr   a2r 0 1.0
XCir1 sr a2r loop_sh_four
XCir2 sr a2r loop_sh_four
XCir3 sr a2r loop_sh_four
XCir4 sr a2r loop_sh_four
XCir5 sr a2r loop_sh_four
XCir6 sr a2r loop_sh_four
Cwsr2 sr 0 20f
Lsr   sr vrr 1G

* Operating point hints, because the kit's hv MOS can miss the DC solution of
* the larger decks without them
.nodeset v(xbt.p)={vdd-0.85} v(xbt.n1)=0.7 v(xbt.vcn)=1.8 v(xbt.n3)=0.8 v(xbt.su)=0
.nodeset v(xbf.p)={vdd-0.85} v(xbf.n1)=0.7 v(xbf.vcn)=1.8 v(xbf.n3)=0.8 v(xbf.su)=0
.nodeset v(xbr.p)={vdd-0.85} v(xbr.n1)=0.7 v(xbr.vcn)=1.8 v(xbr.n3)=0.8 v(xbr.su)=0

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
let tv_transfer = -v(pt) / v(qt)
let tv_full     = -v(pf) / v(qf)
let tv_reset    = -v(pr) / v(qr)

* Current injection
alter @vpt[acmag] = 0
alter @vpf[acmag] = 0
alter @vpr[acmag] = 0
alter @ipt[acmag] = 1
alter @ipf[acmag] = 1
alter @ipr[acmag] = 1
ac dec 40 10 1g
let ti_transfer = i(vpt) / (1 - i(vpt))
let ti_full     = i(vpf) / (1 - i(vpf))
let ti_reset    = i(vpr) / (1 - i(vpr))

* Middlebrook's combination of the two
let tv_transfer = {$voltage_plot}.tv_transfer
let tv_full     = {$voltage_plot}.tv_full
let tv_reset    = {$voltage_plot}.tv_reset
let loop_transfer = (tv_transfer * ti_transfer - 1) / (tv_transfer + ti_transfer + 2)
let loop_full     = (tv_full * ti_full - 1) / (tv_full + ti_full + 2)
let loop_reset    = (tv_reset * ti_reset - 1) / (tv_reset + ti_reset + 2)
wrdata loop_transfer.dat loop_transfer
wrdata loop_full.dat loop_full
wrdata loop_reset.dat loop_reset

* Design figures
let mag_transfer   = mag(loop_transfer)
let phase_transfer = 180 + 180 / pi * cph(loop_transfer)
let mag_full       = mag(loop_full)
let phase_full     = 180 + 180 / pi * cph(loop_full)
let mag_reset      = mag(loop_reset)
let phase_reset    = 180 + 180 / pi * cph(loop_reset)
meas ac ugfchk_transfer_hz when mag_transfer=1
meas ac pmchk_transfer_deg find phase_transfer at=ugfchk_transfer_hz
meas ac ugfchk_full_hz when mag_full=1
meas ac pmchk_full_deg find phase_full at=ugfchk_full_hz
meas ac ugfchk_reset_hz when mag_reset=1
meas ac pmchk_reset_deg find phase_reset at=ugfchk_reset_hz
let low_transfer = real(loop_transfer[0])
let low_full     = real(loop_full[0])
let low_reset    = real(loop_reset[0])
echo "loop_transfer_low = $&low_transfer"
echo "loop_full_low = $&low_full"
echo "loop_reset_low = $&low_reset"
.endc

.end
