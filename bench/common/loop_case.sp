* =============================================================================
* loop_case.sp    Signal path held in one phase for loop benches
* =============================================================================

* A1OUT and A2OUT are the amplifier outputs, A1FB and A2FB the nodes that
* carry every feedback path back to their inputs (CFO and CIO). A bench joins
* each pair directly or through its loop probe. PH1 to PH2B and RST are DC
* levels, so the switches sit in the configuration under test.
.subckt loop_case A1OUT A1FB A2OUT A2FB T SNS EXC VDDA PH1 PH1B PH2 PH2B RST

* -----------------------------------------------------------------------------
* Reference through its source impedance
* -----------------------------------------------------------------------------

VREFS   vref_s  0       1.0
RREF    vref_s  vref    100

* -----------------------------------------------------------------------------
* Bias and gate rail
* -----------------------------------------------------------------------------

XBIAS   VDDA    0       ibsh    ibint   ibcmp   ibgr    bias
XRAIL   vref    rail    ibgr    VDDA    0       gaterail

* -----------------------------------------------------------------------------
* Charge amplifier, integrator and comparator
* -----------------------------------------------------------------------------

XSH     EXC     SNS     T       TB      A1OUT   A1FB    vref    rail    PH1     PH1B    PH2
+       PH2B    ibsh    VDDA    0       sample_hold
* trim code 40 (101000), Calpha trim 27 (011011), Cr enabled, Ch off, LIN off
XINT    T       TB      A2OUT   A2FB    vref    rail    VDDA    0       VDDA    0       0       0
+       0       VDDA    0       VDDA    VDDA    VDDA    0       VDDA    VDDA    0       VDDA    VDDA
+       VDDA    0       0       VDDA    0       0
+       decision VDDA   0       0       RST     PH1     PH1B    PH2     PH2B    PH1     PH1B    PH2
+       PH2B    ibint   VDDA    0       integrator
XCMP    A2OUT   vref    PH2     decision ibcmp  VDDA    0       comparator

.ends loop_case
