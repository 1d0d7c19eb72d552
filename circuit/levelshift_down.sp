* =============================================================================
* levelshift_down.sp    VDDA to VDDD level shifter, non-inverting
* =============================================================================

.subckt levelshift_down IN OUT VDDD VSS

* -----------------------------------------------------------------------------
* First inverter, gate at VDDA levels
* -----------------------------------------------------------------------------

* The PMOS gate goes up to VDDA while its source stays at VDDD. This is
* allowed for sg13_hv devices and keeps the PMOS firmly off.
XMN1  INB  IN   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ full VDDA drive, small is enough
XMP1  INB  IN   VDDD  VDDD  sg13_hv_pmos w=3u   l=0.4u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ only VDDD of drive, widened to match MN1

* -----------------------------------------------------------------------------
* Output inverter
* -----------------------------------------------------------------------------

XMN2  OUT  INB  VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one standard-cell input and wire
XMP2  OUT  INB  VDDD  VDDD  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN2

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CwINB  INB  VSS  2f
CwOUT  OUT  VSS  10f

.ends levelshift_down
