A1 adaptive tail loop while slewing
* =============================================================================
* adaptive_loop.sp    Return ratio of A1's adaptive tail loop
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, reference, bias and gate rail
* -----------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vref  vrefs 0 dc 1.0
Rref  vrefs vref 100
Xbias vdda 0 ibsh ibint ibcmp ibgr bias
XLINT dint dint vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLCMP dcmp dcmp vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vint  dint ibint 0
Vcmp  dcmp ibcmp 0
Xgr   vref rail ibgr vdda 0 gaterail

* -----------------------------------------------------------------------------
* Amplifier held in its slewing state
* -----------------------------------------------------------------------------

* A DC load current at the output, held by the DC loop through 1 GH, leaves
* the input pair unbalanced as in a slew, so the rectifier conducts. A test
* current into the tail then returns through the rectifier and XMTA.
.param iload = 100u
Xdut  vref inn out ibsh vdda 0 ota_sh
Vlev  out lev dc 0.42
Lfb   lev inn 1G
Cgnd  inn 0 1G
XCL   out 0 cap_cmim w=56.5u l=56.5u
Iload out 0 dc {iload}
Itest vdda xdut.tail dc 0 ac 1

.nodeset v(xbias.p)={vdd-0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0

.control
set noaskquit

* The loop's own current is that of XMTA, gm times its gate voltage. With
* the test current in the tail, T = i(XMTA) / (1 + i(XMTA)). A1 sources the
* load current first and then sinks it.
alter iload dc = 100e-6
op
let gm_adapt = @n.xdut.xmta.nsg13_hv_pmos[gm]
set gm_value = "$&gm_adapt"
let tail_ua  = (@n.xdut.xmt.nsg13_hv_pmos[ids] + @n.xdut.xmta.nsg13_hv_pmos[ids]) * 1e6
echo "tail_source_ua = $&tail_ua"
ac dec 20 1k 1g
let adapt = -$gm_value * v(xdut.adp)
let ratio = adapt / (1 + adapt)
let peak_source = vecmax(mag(ratio))
echo "adaptive_source = $&peak_source"
set source_value = "$&peak_source"

alter iload dc = -100e-6
op
let gm_adapt = @n.xdut.xmta.nsg13_hv_pmos[gm]
set gm_value = "$&gm_adapt"
let tail_ua  = (@n.xdut.xmt.nsg13_hv_pmos[ids] + @n.xdut.xmta.nsg13_hv_pmos[ids]) * 1e6
echo "tail_sink_ua = $&tail_ua"
ac dec 20 1k 1g
let adapt = -$gm_value * v(xdut.adp)
let ratio = adapt / (1 + adapt)
let peak_sink = vecmax(mag(ratio))
echo "adaptive_sink = $&peak_sink"

let peak = max($source_value, peak_sink)
echo "peak = $&peak"
.endc

.end
