* =============================================================================
* sample_hold.sp    Sensor charge amplifier with hold capacitor
* =============================================================================

.subckt sample_hold EXC SNS T TB OUT CFO VREF RAIL P1 P1B P2 P2B IB VDDA VSS

* -----------------------------------------------------------------------------
* Charge amplifier A1
* -----------------------------------------------------------------------------

XA1     VREF  SNS   OUT   IB    VDDA  VSS   ota_sh

* Cf, 12 units of 400 fF, top plates on the summing node. The Cf and CH
* bottom plates and the reset switch sit on CFO, joined to A1's output one
* level up, so that a loop bench can break A1's feedback there.
XCF1   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF2   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF3   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF4   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF5   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF6   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF7   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF8   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF9   SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF10  SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF11  SNS   CFO   cap_cmim w=16.28u l=16.28u
XCF12  SNS   CFO   cap_cmim w=16.28u l=16.28u

* CH, 12 units matched to Cf. CHa (2 units) sits on T and CHb (10 units) on
* TB, so that a LIN decision of 1 can keep CHb's share off S.
XCHA1  T     CFO   cap_cmim w=16.28u l=16.28u
XCHA2  T     CFO   cap_cmim w=16.28u l=16.28u
XCHB1  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB2  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB3  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB4  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB5  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB6  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB7  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB8  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB9  TB    CFO   cap_cmim w=16.28u l=16.28u
XCHB10 TB    CFO   cap_cmim w=16.28u l=16.28u

* -----------------------------------------------------------------------------
* Reset switch with half-size dummy on SNS
* -----------------------------------------------------------------------------

XMRS    CFO   RSG   SNS   VSS   sg13_hv_nmos w=2.5u  l=0.45u ng=1 as=0.85p  ad=0.85p  ps=5.68u pd=5.68u  $ Ron near 2 kohm with RAIL drive, pole of the reset follower well above A1's crossover
XMRD    SNS   RSGB  SNS   VSS   sg13_hv_nmos w=1.25u l=0.45u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ half of the switch, takes back the charge that the switch drops on SNS

* Gate drivers from RAIL, so the channel charge follows VREF and not VDDA
XDRS    P1B   RSG   RAIL  VSS   sample_hold_railinv
XDRD    P1    RSGB  RAIL  VSS   sample_hold_railinv

* -----------------------------------------------------------------------------
* Excitation switches
* -----------------------------------------------------------------------------

XMEV    EXC   P1    VREF  VSS   sg13_hv_nmos w=6u    l=0.45u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ about 600 ohm at 1.7 V overdrive, sensor and pad settle in tens of ns
XMEG    EXC   P2    VSS   VSS   sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u   $ full VDDA drive to ground, same settling as the VREF side

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CWOUT   CFO   VSS   90f   $ 24 bottom plates at about 3 fF each and the route to CH
CWSNS   SNS   VSS   20f   $ route to the pad
CWEXC   EXC   VSS   15f   $ route to the pad

.ends sample_hold

* -----------------------------------------------------------------------------
* Inverter powered from the gate rail
* -----------------------------------------------------------------------------

.subckt sample_hold_railinv IN OUT RAIL VSS
XMN     OUT   IN    VSS   VSS   sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ minimum, drives one switch gate
XMP     OUT   IN    RAIL  RAIL  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ twice the NMOS for similar edges
.ends sample_hold_railinv
