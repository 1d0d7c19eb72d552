* =============================================================================
* ota_sh.sp    Charge-amplifier OTA (A1), folded cascode
* =============================================================================

.subckt ota_sh INP INN OUT IB VDDA VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

XMPB  IB   IB   VDDA VDDA sg13_hv_pmos w=5u    l=1u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ diode on IB, unit of the tail mirror
XMPN  vnr  IB   VDDA VDDA sg13_hv_pmos w=2.5u  l=1u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the sink reference
XMPK  vcn  IB   VDDA VDDA sg13_hv_pmos w=2.5u  l=1u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the cascode gate diode
XMNR  vnr  vnr  VSS  VSS  sg13_hv_nmos w=2.5u  l=2u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ same density as XMS1 and XMS2
XMNK  vcn  vcn  VSS  VSS  sg13_hv_nmos w=0.3u  l=2u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ 43 x the cascode density, puts the sinks at 0.27 to 0.48 V
XMNP  vcp  vnr  VSS  VSS  sg13_hv_nmos w=2.5u  l=2u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ copy of XMNR
XMPK2 vcp  vcp  VDDA VDDA sg13_hv_pmos w=0.4u  l=1u as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ 11 x the cascode density, leaves 0.23 to 0.35 V on XMP1 and XMP2

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------

XMT   tail IB   VDDA VDDA sg13_hv_pmos w=100u l=1u   ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u  $ 20 x XMPB, 100 uA at tt and 73 uA at ss_cold
XMI1  fl   INP  tail tail sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p  ad=22.8p  ps=145.2u pd=124.6u  $ gm/ID 13 at tt and 16 at ss_cold, GBW x beta 6.6 MHz at x = 0.75
XMI2  fr   INN  tail tail sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p  ad=22.8p  ps=145.2u pd=124.6u  $ matches XMI1

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------

XMS1  fl   vnr  VSS  VSS  sg13_hv_nmos w=67.5u l=2u ng=9 as=13.95p ad=13.95p ps=78.72u pd=78.72u  $ 27 x XMNR, gm/ID 8.5, half the tail plus 17.5 uA
XMS2  fr   vnr  VSS  VSS  sg13_hv_nmos w=67.5u l=2u ng=9 as=13.95p ad=13.95p ps=78.72u pd=78.72u  $ matches XMS1
XMNC1 x    vcn  fl   VSS  sg13_hv_nmos w=90u   l=2u ng=9 as=18.6p  ad=18.6p  ps=103.7u pd=103.7u  $ gm/ID 16, long for output resistance
XMNC2 OUT  vcn  fr   VSS  sg13_hv_nmos w=90u   l=2u ng=9 as=18.6p  ad=18.6p  ps=103.7u pd=103.7u  $ matches XMNC1

* -----------------------------------------------------------------------------
* Cascode mirror
* -----------------------------------------------------------------------------

XMP1  y    x    VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ gm/ID 9, leaves 0.83 V for swing to 1.87 V at 2.7 V
XMP2  z    x    VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ matches XMP1
XMPC1 x    vcp  y    VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ same size as the mirror
XMPC2 OUT  vcp  z    VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ matches XMPC1

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

Cwout OUT  VSS 30f
Cwinn INN  VSS 10f
Cwinp INP  VSS 10f
Cwib  IB   VSS 10f

.ends ota_sh
