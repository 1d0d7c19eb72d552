* =============================================================================
* ota_int.sp    Integrator OTA (A2), folded cascode
* =============================================================================

.subckt ota_int INP INN OUT IB VDDA VSS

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

XMT   tail IB   VDDA VDDA sg13_hv_pmos w=50u  l=1u ng=5  as=11p    ad=11p    ps=62.2u  pd=62.2u   $ 10 x XMPB, 50 uA at tt
XMI1  fl   INP  tail tail sg13_hv_pmos w=200u l=1u ng=21 as=39.43p ad=39.43p ps=217.8u pd=217.8u  $ gm/ID 15, long for the 75 dB gain at 0.75 V out
XMI2  fr   INN  tail tail sg13_hv_pmos w=200u l=1u ng=21 as=39.43p ad=39.43p ps=217.8u pd=217.8u  $ matches XMI1

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------

XMS1  fl   vnr  VSS  VSS  sg13_hv_nmos w=42.5u l=2u ng=5 as=9.35p ad=9.35p ps=53.2u  pd=53.2u   $ 17 x XMNR, gm/ID 8.5, half the tail plus 17.5 uA
XMS2  fr   vnr  VSS  VSS  sg13_hv_nmos w=42.5u l=2u ng=5 as=9.35p ad=9.35p ps=53.2u  pd=53.2u   $ matches XMS1
XMNC1 x    vcn  fl   VSS  sg13_hv_nmos w=90u   l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u  $ gm/ID 16, long for output resistance
XMNC2 OUT  vcn  fr   VSS  sg13_hv_nmos w=90u   l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u  $ matches XMNC1

* -----------------------------------------------------------------------------
* Cascode mirror
* -----------------------------------------------------------------------------

XMP1  y    x    VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ gm/ID 9 at 17.5 uA
XMP2  z    x    VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ matches XMP1
XMPC1 x    vcp  y    VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ same size as the mirror
XMPC2 OUT  vcp  z    VDDA sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ matches XMPC1

* -----------------------------------------------------------------------------
* Fixed load
* -----------------------------------------------------------------------------

* The 3 pF load sets the crossover when A2 holds (beta near 1), so the margin
* does not depend on the comparator or on wiring.
XCL   OUT  VSS  cap_cmim w=44.7u l=44.7u                                                 $ 3 pF, hold margin 70 deg at ff_cold

.ends ota_int
