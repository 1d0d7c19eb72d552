* =============================================================================
* gaterail.sp    Switch gate rail, VREF plus a replica Vgs
* =============================================================================

.subckt gaterail VREF RAIL IB VDDA VSS

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------

XMPD  IB    IB    VDDA VDDA sg13_hv_pmos w=20u  l=2u  ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u  $ diode on IB, gm/ID 9
XMPR  RAIL  IB    VDDA VDDA sg13_hv_pmos w=14u  l=2u  ng=2 as=4.76p  ad=2.66p  ps=29.36u pd=14.76u  $ 0.7 of IB, 3.5 uA at tt, so the rail holds its level under the gate drivers at 2 MHz

* -----------------------------------------------------------------------------
* Replica switch
* -----------------------------------------------------------------------------

* The replica is three narrow devices in series, not one 2.5u/0.45u switch.
* At a few uA a single switch-sized device sits at threshold, and the stack
* gives the switches 0.3 to 0.5 V of overdrive for the same current. The gate
* drivers draw part of the rail current at 2 MHz, more with the LIN switches
* and their drawn tracks, so XMPR and the replica's width are both 1.4 times
* their first values. A stiffer rail raised the zero drift (design note
* gaterail-lin-load.md).
XMR1  RAIL  RAIL  r1   VSS  sg13_hv_nmos w=0.42u l=0.45u   as=0.143p ad=0.143p ps=1.52u  pd=1.52u   $ switch length, body on VSS as in the switches; 1.4 x 0.3 um with XMPR
XMR2  r1    RAIL  r2   VSS  sg13_hv_nmos w=0.42u l=0.45u   as=0.143p ad=0.143p ps=1.52u  pd=1.52u   $ as XMR1
XMR3  r2    RAIL  VREF VSS  sg13_hv_nmos w=0.42u l=0.45u   as=0.143p ad=0.143p ps=1.52u  pd=1.52u   $ source on VREF like the switches

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

XCD   RAIL  VSS   cap_cmim w=51.6u l=51.6u                                                                $ 4 pF, 25 mV of droop per 100 fC drawn by the gate drivers

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

Cwrail RAIL VSS 50f
Cwref  VREF VSS 20f

.ends gaterail
