A2 open-loop gain
* =============================================================================
* ota_int_ac.sp    A2 open-loop gain, bandwidth and output range
* =============================================================================

* A2 alone, from the integrator's schematic
.include ../circuit/ota_int.sp

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vidd  vdda  vota 0
Vref  vrefs 0 dc 1.0 ac 1
Rref  vrefs vref 100
Xbias vdda 0 ibsh ibint ibcmp ibgr bias
XLSH  ibsh ibsh vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLCMP ibcmp ibcmp vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLGR  ibgr ibgr vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* -----------------------------------------------------------------------------
* Amplifier with a DC loop through 1 GH and the comparator input as load
* -----------------------------------------------------------------------------

Xdut  vref inn out ibint vota 0 ota_int
Vlev  out lev dc 0
Lfb   lev inn 1G
Cgnd  inn 0 1G
XCMP  out 0 cap_cmim w=5.7u l=5.7u

* wire loads at the pins, estimated
Cwout out   0 30f
Cwinn inn   0 10f
Cwinp vref  0 10f
Cwib  ibint 0 10f

.nodeset v(xbias.p)={vdd-0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0

.control
set noaskquit

* Operating point and currents
op
let idd_ua   = i(vidd) * 1e6
let tail_ua  = @n.xdut.xmt.nsg13_hv_pmos[ids] * 1e6
let ib_ua    = @n.xdut.xmpb.nsg13_hv_pmos[ids] * 1e6
echo "ota_int_idd_ua = $&idd_ua"
echo "ota_int_tail_ua = $&tail_ua"
echo "ota_int_ib_ua = $&ib_ua"

* Gain and bandwidth at the middle of the range
ac dec 20 1 1g
let gain = db(v(out))
meas ac gain_db find gain at=1
meas ac gbw_hz when gain=0
let phase = 180 + 180 / pi * cph(v(out))
meas ac pm_open_deg find phase at=gbw_hz

* Gain at both ends of the output range
alter vlev dc=-0.25
ac lin 1 1 1
let gain_low = db(v(out))
echo "gain_out_0v75_db = $&gain_low"
alter vlev dc=0.25
ac lin 1 1 1
let gain_high = db(v(out))
echo "gain_out_1v25_db = $&gain_high"
.endc

.end
