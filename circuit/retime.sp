* =============================================================================
* retime.sp    D latch in the VDDA domain, open in phase 2
* =============================================================================

.subckt retime D Q P2 P2B VDDA VSS

* -----------------------------------------------------------------------------
* Input gate, open while P2 is high
* -----------------------------------------------------------------------------

XMNT  N    P2   D     VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a low to N in well under 1 ns
XMPT  N    P2B  D     VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a high, twice MNT for mobility

* -----------------------------------------------------------------------------
* Storage loop, closed while P2 is low
* -----------------------------------------------------------------------------

XMN1  M    N    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the loop and the output stage only
XMP1  M    N    VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN1
XMN2  F    M    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps N, never fights the input gate
XMP2  F    M    VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN2
XMNF  N    P2B  F     VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback gate, minimum size
XMPF  N    P2   F     VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback gate, twice MNF for mobility

* -----------------------------------------------------------------------------
* Output inverter
* -----------------------------------------------------------------------------

XMN3  Q    M    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 fF of switch logic in about 1 ns
XMP3  Q    M    VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN3

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CwN   N    VSS  2f
CwQ   Q    VSS  10f

.ends retime
