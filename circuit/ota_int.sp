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

XMT   tail IB   VDDA VDDA sg13_hv_pmos w=75u  l=1u ng=5  as=16.5p  ad=16.5p  ps=93.3u  pd=93.3u   $ 15 x XMPB, 75 uA at tt, for phi1 settling
XMI1  fl   INP  tail tail sg13_hv_pmos w=300u l=1u ng=31 as=59.1p  ad=59.1p  ps=326.7u pd=326.7u  $ gm/ID 15 at 37.5 uA, long for the 75 dB gain at 0.75 V out
XMI2  fr   INN  tail tail sg13_hv_pmos w=300u l=1u ng=31 as=59.1p  ad=59.1p  ps=326.7u pd=326.7u  $ matches XMI1

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------

XMS1  fl   vnr  VSS  VSS  sg13_hv_nmos w=55u   l=2u ng=5 as=12.1p ad=12.1p ps=68.9u  pd=68.9u   $ 22 x XMNR, gm/ID 8.5, half the tail plus 17.5 uA
XMS2  fr   vnr  VSS  VSS  sg13_hv_nmos w=55u   l=2u ng=5 as=12.1p ad=12.1p ps=68.9u  pd=68.9u   $ matches XMS1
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
XCL   OUT  VSS  cap_cmim w=44.7u l=44.7u                                                 $ 3 pF, hold margin 61 deg at ff_cold

.ends ota_int
