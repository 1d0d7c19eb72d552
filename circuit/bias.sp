* =============================================================================
* bias.sp    Beta-multiplier current reference with start-up
* =============================================================================

.subckt bias VDDA VSS IB_SH IB_INT IB_CMP IB_GR

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XMP1  n1     p    VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ gm/ID 9, long for mirror accuracy
XMP2  p      p    VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ matches XMP1
XMN1  n1     n1   VSS  VSS  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ gm/ID 14, moderate inversion keeps the cold loss near 25 %
XMN2  d2     n1   r    VSS  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ K = 4 against XMN1, gm/ID 21
XMN2C p      vcn  d2   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ holds XMN2 at the Vds of XMN1, 0.8 % over 2.7 to 3.6 V
XR1   r      VSS  VSS       rppd         w=1u  l=48u                                             $ 5.0 uA a branch at tt

* -----------------------------------------------------------------------------
* Sink reference and cascode bias
* -----------------------------------------------------------------------------

XMP3  vcn    p    VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ copy of XMP2
XMN3C vcn    vcn  n3   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ stacked diode, cascode gate one Vgs above n3
XMN3  n3     n3   VSS  VSS  sg13_hv_nmos w=8u  l=4u      as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ gm/ID 8, strong inversion for sink matching

* -----------------------------------------------------------------------------
* Output sinks
* -----------------------------------------------------------------------------

XMO1  m1     n3   VSS  VSS  sg13_hv_nmos w=8u  l=4u      as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 1:1 with XMN3
XMC1  IB_SH  vcn  m1   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ holds XMO1 at the Vds of XMN3
XMO2  m2     n3   VSS  VSS  sg13_hv_nmos w=8u  l=4u      as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 1:1 with XMN3
XMC2  IB_INT vcn  m2   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XMC1
XMO3  m3     n3   VSS  VSS  sg13_hv_nmos w=8u  l=4u      as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 1:1 with XMN3
XMC3  IB_CMP vcn  m3   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XMC1
XMO4  m4     n3   VSS  VSS  sg13_hv_nmos w=8u  l=4u      as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 1:1 with XMN3
XMC4  IB_GR  vcn  m4   VSS  sg13_hv_nmos w=4u  l=1u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XMC1

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

XMS1A sa     VSS  VDDA VDDA sg13_hv_pmos w=0.3u l=10u    as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, 1.5 uA at tt
XMS1B su     VSS  sa   VDDA sg13_hv_pmos w=0.3u l=10u    as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ second half of the pull-up
XMS2  su     n1   VSS  VSS  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ copy of XMN1, outruns the pull-up once the core conducts
XMS3  p      su   VSS  VSS  sg13_hv_nmos w=1u  l=1u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ pulls the PMOS gates down while the core is off

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

Cwn3  n3     VSS 10f
Cwvcn vcn    VSS 10f
Cwsh  IB_SH  VSS 50f
Cwint IB_INT VSS 50f
Cwcmp IB_CMP VSS 50f
Cwgr  IB_GR  VSS 50f

.ends bias
