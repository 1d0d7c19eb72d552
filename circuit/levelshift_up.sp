* =============================================================================
* levelshift_up.sp    VDDD to VDDA level shifter, non-inverting
* =============================================================================

.subckt levelshift_up IN OUT VDDD VDDA VSS

* -----------------------------------------------------------------------------
* Input inverter on VDDD
* -----------------------------------------------------------------------------

XMNI  INB  IN   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only drives the MN2 gate
XMPI  INB  IN   VDDD  VDDD  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice MNI for a mid-rail trip at 1.08 V

* -----------------------------------------------------------------------------
* Cross-coupled stage
* -----------------------------------------------------------------------------

* The pull-downs see only VDDD on their gates (0.4 V over threshold at ss,
* -40 C), so they are made about five times stronger than the long PMOS loads.
XMN1  XB   IN   VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wins against MP1 at 1.08 V ss cold
XMN2  X    INB  VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as MN1 for equal edges
XMP1  XB   X    VDDA  VDDA  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow so MN1 overpowers it at 3.6 V
XMP2  X    XB   VDDA  VDDA  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as MP1

* -----------------------------------------------------------------------------
* Output buffer on VDDA
* -----------------------------------------------------------------------------

XMN3  Y    X    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on X keeps the latch fast
XMP3  Y    X    VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN3
XMN4  OUT  Y    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 fF load in about 0.5 ns
XMP4  OUT  Y    VDDA  VDDA  sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced with MN4 for equal edges

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CwX    X    VSS  2f
CwXB   XB   VSS  2f
CwOUT  OUT  VSS  10f

.ends levelshift_up
