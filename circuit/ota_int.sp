* =============================================================================
* ota_int.sp    Integrator OTA (A2), folded cascode
* =============================================================================

.subckt ota_int INP INN OUT IB VDDA VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

XMPB  IB   IB   VDDA VDDA sg13_hv_pmos w=5u   l=1u         as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ diode on IB, unit of the tail mirror
XMPN  vnr  IB   VDDA VDDA sg13_hv_pmos w=2.5u l=1u         as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the sink reference
XMPK  vcn  IB   VDDA VDDA sg13_hv_pmos w=2.5u l=1u         as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u   $ half unit into the cascode gate diode
XMNR  vnr  vnr  VSS  VSS  sg13_hv_nmos w=5u   l=4u         as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ same density and length as XMS1 and XMS2
XMNK  vcn  vcn  VSS  VSS  sg13_hv_nmos w=0.3u l=2u         as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ twice the cascode length, puts the sinks at 0.28 to 0.51 V
XMNP  vcp  vnr  VSS  VSS  sg13_hv_nmos w=5u   l=4u         as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ copy of XMNR
XMPK2 vcp  vcp  VDDA VDDA sg13_hv_pmos w=0.4u l=1u         as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ 11 x the cascode density, leaves 0.22 to 0.39 V on XMP1 and XMP2

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------

XMT   tail IB   VDDA VDDA sg13_hv_pmos w=85u  l=1u   ng=5  as=18.7p  ad=18.7p  ps=104.2u pd=104.2u  $ 17 x XMPB, 84 uA at tt, for the phi1 crossover at 2 MHz
XMI1  fl   INP  tail tail sg13_hv_pmos w=480u l=0.7u ng=32 as=95.7p  ad=91.2p  ps=522.8u pd=492.2u  $ gm/ID 18 at 42 uA, not 0.5 um long, where the kit's length spread doubles the offset
XMI2  fr   INN  tail tail sg13_hv_pmos w=480u l=0.7u ng=32 as=95.7p  ad=91.2p  ps=522.8u pd=492.2u  $ matches XMI1

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------

XMS1  fl   vnr  VSS  VSS  sg13_hv_nmos w=115u l=4u   ng=10 as=25.3p  ad=21.85p ps=142.4u pd=118.8u  $ 23 x XMNR, gm/ID 8.3, half the tail plus 17.5 uA, long for the gain lost in XMNC1
XMS2  fr   vnr  VSS  VSS  sg13_hv_nmos w=115u l=4u   ng=10 as=25.3p  ad=21.85p ps=142.4u pd=118.8u  $ matches XMS1
XMNC1 x    vcn  fl   VSS  sg13_hv_nmos w=90u  l=1u   ng=9  as=18.6p  ad=18.6p  ps=103.7u pd=103.7u  $ gm/ID 20, 1 um halves its gate load on the folding node
XMNC2 OUT  vcn  fr   VSS  sg13_hv_nmos w=90u  l=1u   ng=9  as=18.6p  ad=18.6p  ps=103.7u pd=103.7u  $ matches XMNC1

* -----------------------------------------------------------------------------
* Cascode mirror
* -----------------------------------------------------------------------------

XMP1  y    x    VDDA VDDA sg13_hv_pmos w=20u  l=0.7u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u  $ gm/ID 8.7 at 17.5 uA, short for less gate load on the mirror node
XMP2  z    x    VDDA VDDA sg13_hv_pmos w=20u  l=0.7u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u  $ matches XMP1
XMPC1 x    vcp  y    VDDA sg13_hv_pmos w=30u  l=1u   ng=3  as=7.2p   ad=7.2p   ps=41.44u pd=41.44u  $ longer than the mirror for output resistance
XMPC2 OUT  vcp  z    VDDA sg13_hv_pmos w=30u  l=1u   ng=3  as=7.2p   ad=7.2p   ps=41.44u pd=41.44u  $ matches XMPC1

* -----------------------------------------------------------------------------
* Fixed load
* -----------------------------------------------------------------------------

* The 2.5 pF load sets the crossover when A2 holds (beta near 1), so the margin
* does not depend on the comparator or on wiring.
XCL   OUT  VSS  cap_cmim w=40.77u l=40.77u                                                          $ 2.5 pF, hold margin 67 deg at ff_cold

.ends ota_int
