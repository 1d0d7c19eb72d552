* =============================================================================
* levelshift_static.sp    VDDD to VDDA shifter for static pins
* =============================================================================

.subckt levelshift_static IN OUT OUTB VDDD VDDA VSS

* -----------------------------------------------------------------------------
* Input inverter on VDDD
* -----------------------------------------------------------------------------

XMNI  INB  IN   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only drives the MN2 gate
XMPI  INB  IN   VDDD  VDDD  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice MNI for a mid-rail trip at 1.08 V

* -----------------------------------------------------------------------------
* Cross-coupled stage, output taken directly
* -----------------------------------------------------------------------------

* The trim bits only change between conversions and drive a few switch
* gates, so the output buffer of levelshift_up is left out, and both sides of
* the latch are outputs.
XMN1  OUTB IN   VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wins against MP1 at 1.08 V ss cold, as in levelshift_up
XMN2  OUT  INB  VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as MN1
XMP1  OUTB OUT  VDDA  VDDA  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow so MN1 overpowers it at 3.6 V
XMP2  OUT  OUTB VDDA  VDDA  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as MP1

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CwOUTB OUTB VSS  10f
CwOUT  OUT  VSS  10f

.ends levelshift_static
