A1 open-loop gain
* =============================================================================
* ota_sh_ac.sp    A1 open-loop gain, bandwidth and output range
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, reference, bias and gate rail
* -----------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vidd  vdda  vota 0
Vref  vrefs 0 dc 1.0 ac 1
Rref  vrefs vref 100
Xbias vdda 0 ibsh ibint ibcmp ibgr bias
XLINT dint dint vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLCMP dcmp dcmp vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vint  dint ibint 0
Vcmp  dcmp ibcmp 0
Vigr  vdda vgr 0
Xgr   vref rail ibgr vgr 0 gaterail

* -----------------------------------------------------------------------------
* Amplifier with a DC loop through 1 GH and the hold capacitor as load
* -----------------------------------------------------------------------------

Xdut  vref inn out ibsh vota 0 ota_sh
Vlev  out lev dc 0.42
Lfb   lev inn 1G
Cgnd  inn 0 1G
XCL   out 0 cap_cmim w=56.5u l=56.5u

.nodeset v(xbias.p)={vdd-0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0

.control
set noaskquit

* Operating point and currents
op
let idd_ua   = i(vidd) * 1e6
let tail_ua  = @n.xdut.xmt.nsg13_hv_pmos[ids] * 1e6
let ib_ua    = @n.xdut.xmpb.nsg13_hv_pmos[ids] * 1e6
echo "ota_sh_idd_ua = $&idd_ua"
echo "ota_sh_tail_ua = $&tail_ua"
echo "ota_sh_ib_ua = $&ib_ua"
let ib_int_ua  = i(vint) * 1e6
let ib_cmp_ua  = i(vcmp) * 1e6
let gr_idd_ua  = i(vigr) * 1e6
let rail_v     = v(rail)
echo "ib_int_ua = $&ib_int_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "gaterail_idd_ua = $&gr_idd_ua"
echo "rail_v = $&rail_v"

* Gain and bandwidth at the middle of the range
ac dec 20 1 1g
let gain = db(v(out))
meas ac gain_db find gain at=1
meas ac gbw_hz when gain=0
let phase = 180 + 180 / pi * cph(v(out))
meas ac pm_open_deg find phase at=gbw_hz

* Gain at both ends of the output range
alter vlev dc=0.0
ac lin 1 1 1
let gain_low = db(v(out))
echo "gain_out_1v00_db = $&gain_low"
alter vlev dc=0.87
ac lin 1 1 1
let gain_high = db(v(out))
echo "gain_out_1v87_db = $&gain_high"
.endc

.end
