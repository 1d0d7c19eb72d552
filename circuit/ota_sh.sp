* =============================================================================
* ota_sh.sp    Charge-amplifier OTA (A1), class-AB current mirror
* =============================================================================

.subckt ota_sh INP INN OUT IB VDDA VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

XMPB  IB   IB   VDDA VDDA sg13_hv_pmos w=5u    l=1u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ diode on IB, unit of the tail mirror
XMPN  vnr  IB   VDDA VDDA sg13_hv_pmos w=2.5u  l=1u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the reference of the PMOS cascode gate
XMPK  vcn  IB   VDDA VDDA sg13_hv_pmos w=2.5u  l=1u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the NMOS cascode gate diode
XMNR  vnr  vnr  VSS  VSS  sg13_hv_nmos w=2.5u  l=2u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMNK  vcn  vcn  VSS  VSS  sg13_hv_nmos w=0.3u  l=4u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ narrow and long, holds XMNO above saturation at every corner
XMNP  vcp  vnr  VSS  VSS  sg13_hv_nmos w=2.5u  l=2u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ copy of XMNR
XMPK2 vcp  vcp  VDDA VDDA sg13_hv_pmos w=0.3u  l=1u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ 10 x the density of XMPC2, leaves about 0.3 V on XMPO

* -----------------------------------------------------------------------------
* Input pair with adaptive tail
* -----------------------------------------------------------------------------

* Adaptive biasing makes the stage class AB. XMT sets the quiescent tail and
* XMTA adds three quarters of |I1 - I2|, so a large input step raises the
* tail to up to four times its quiescent value while A1 slews, and the
* mirrors pass 2.5 times the larger half to the output. The tail falls back
* as the input settles. The adaptive loop gain stays below 1 at full
* imbalance, so the tail is bounded, and near balance the rectifier is off.
XMT   tail IB   VDDA VDDA sg13_hv_pmos w=40u  l=1u   ng=4  as=10.6p  ad=7.6p   ps=62.12u pd=41.52u  $ 8 x XMPB, 40 uA at tt and 30 uA at ss_cold
XMTA  tail adp  VDDA VDDA sg13_hv_pmos w=30u  l=1u   ng=3  as=7.2p   ad=7.2p   ps=41.44u pd=41.44u  $ 3 x XMQA, adaptive part of the tail
XMI1  d1   INP  tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=41p    ad=38p    ps=228.2u pd=207.6u  $ gm/ID 19 at 20 uA, weak inversion for gm at low current
XMI2  d2   INN  tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=41p    ad=38p    ps=228.2u pd=207.6u  $ matches XMI1

* -----------------------------------------------------------------------------
* Current mirrors to the output, B = 2.5
* -----------------------------------------------------------------------------

XMD1  d1   d1   VSS  VSS  sg13_hv_nmos w=16u  l=1u ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u  $ gm/ID 11 at 20 uA, mirror pole above 100 MHz
XMD2  d2   d2   VSS  VSS  sg13_hv_nmos w=16u  l=1u ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u  $ matches XMD1
XMNX  nx   d2   VSS  VSS  sg13_hv_nmos w=16u  l=1u ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u  $ I2 into the PMOS diode
XMNXC p2   tail nx   VSS  sg13_hv_nmos w=20u  l=1u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u  $ gate on the tail, holds XMNX near the drain voltage of XMD2 with room for the slewing current
XMPD  p2   p2   VDDA VDDA sg13_hv_pmos w=40u  l=1u ng=4 as=10.6p  ad=7.6p   ps=62.12u pd=41.52u  $ gm/ID 10 at 20 uA

XMNO  sink d1   VSS  VSS  sg13_hv_nmos w=40u  l=1u ng=5 as=8.8p   ad=8.8p   ps=50.2u  pd=50.2u   $ 2.5 x XMD1, sinks 2.5 I1
XMNC2 OUT  vcn  sink VSS  sg13_hv_nmos w=180u l=2u ng=18 as=37.2p ad=34.2p  ps=207.4u pd=186.8u  $ gm/ID 16, long for output resistance
XMPO  src  p2   VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=22p   ad=19p    ps=124.4u pd=103.8u  $ 2.5 x XMPD, sources 2.5 I2
XMPC2 OUT  vcp  src  VDDA sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  $ twice XMPO, leaves XMPO room at the slewing current

* -----------------------------------------------------------------------------
* Rectifier of I1 - I2 for the adaptive tail
* -----------------------------------------------------------------------------

* Each branch compares a share of I2 with a quarter of I1. In the first, the
* excess of I2 flows into the diode XMQD. In the second, the sink takes a
* quarter of I1 plus 2.2 times that excess against 0.3 of I2, so the diode
* XMQA carries about a quarter of |I1 - I2| in either direction. The 0.3
* holds XMQA off near balance, where the copies sit at other drain voltages
* than their diodes.
XMQP1 rdn  p2   VDDA VDDA sg13_hv_pmos w=10u  l=1u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ quarter of XMPD
XMQN1 rdn  d1   VSS  VSS  sg13_hv_nmos w=4u   l=1u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ quarter of XMD1
XMQD  rdn  rdn  VSS  VSS  sg13_hv_nmos w=4u   l=1u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ excess of I2
XMQP2 adp  p2   VDDA VDDA sg13_hv_pmos w=12u  l=1u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u  $ 0.3 of XMPD, holds XMQA off near balance
XMQN2 adp  d1   VSS  VSS  sg13_hv_nmos w=4u   l=1u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ quarter of XMD1
XMQN3 adp  rdn  VSS  VSS  sg13_hv_nmos w=8.8u l=1u as=2.992p ad=2.992p ps=18.28u pd=18.28u $ 2.2 x XMQD, same loop gain in both directions
XMQA  adp  adp  VDDA VDDA sg13_hv_pmos w=10u  l=1u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ quarter of |I1 - I2|

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

Cwout OUT  VSS 30f
Cwinn INN  VSS 10f
Cwinp INP  VSS 10f
Cwib  IB   VSS 10f

.ends ota_sh
