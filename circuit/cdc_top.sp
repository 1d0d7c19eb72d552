* =============================================================================
* cdc_top.sp    Analog top level of the capacitance-to-digital converter
* =============================================================================

.subckt cdc_top VDDA VDDD VSS VREF EXC SNS CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIMA5 TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 INT_RST CR_EN CH_EN LIN_EN DEC

* -----------------------------------------------------------------------------
* Bias and gate rail
* -----------------------------------------------------------------------------

XBIAS   VDDA  VSS   IBSH  IBINT IBCMP IBGR  bias
XRAIL   VREF  RAIL  IBGR  VDDA  VSS   gaterail

* VREF decoupling, 10 units of 400 fF
XCDR1   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR2   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR3   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR4   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR5   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR6   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR7   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR8   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR9   VREF  VSS   cap_cmim w=16.28u l=16.28u
XCDR10  VREF  VSS   cap_cmim w=16.28u l=16.28u

* -----------------------------------------------------------------------------
* Clock phases
* -----------------------------------------------------------------------------

XLSCK   CLK   CLKA  VDDD  VDDA  VSS   levelshift_up
XCLK    CLKA  P1    P1B   P2    P2B   P1E   P1EB  P2E   P2EB  VDDA  VSS   clockgen

* -----------------------------------------------------------------------------
* Logic inputs, shifted up and retimed into phi2; the trims are static
* -----------------------------------------------------------------------------

XLST0   TRIM0 TR0   TRN0  VDDD  VDDA  VSS   levelshift_static
XLST1   TRIM1 TR1   TRN1  VDDD  VDDA  VSS   levelshift_static
XLST2   TRIM2 TR2   TRN2  VDDD  VDDA  VSS   levelshift_static
XLST3   TRIM3 TR3   TRN3  VDDD  VDDA  VSS   levelshift_static
XLST4   TRIM4 TR4   TRN4  VDDD  VDDA  VSS   levelshift_static
XLST5   TRIM5 TR5   TRN5  VDDD  VDDA  VSS   levelshift_static

XLSA0   TRIMA0 TA0  TAN0  VDDD  VDDA  VSS   levelshift_static
XLSA1   TRIMA1 TA1  TAN1  VDDD  VDDA  VSS   levelshift_static
XLSA2   TRIMA2 TA2  TAN2  VDDD  VDDA  VSS   levelshift_static
XLSA3   TRIMA3 TA3  TAN3  VDDD  VDDA  VSS   levelshift_static
XLSA4   TRIMA4 TA4  TAN4  VDDD  VDDA  VSS   levelshift_static
XLSA5   TRIMA5 TA5  TAN5  VDDD  VDDA  VSS   levelshift_static

XLSRS   INT_RST RSTL VDDD VDDA  VSS   levelshift_up
XLSCR   CR_EN CRL   VDDD  VDDA  VSS   levelshift_up
XLSCH   CH_EN CHL   VDDD  VDDA  VSS   levelshift_up
XLSLN   LIN_EN LNL  VDDD  VDDA  VSS   levelshift_up

XRTRS   RSTL  RSTR  P2    P2B   VDDA  VSS   retime
XRTCR   CRL   CRR   P2    P2B   VDDA  VSS   retime
XRTCH   CHL   CHR   P2    P2B   VDDA  VSS   retime
XRTLN   LNL   LNR   P2    P2B   VDDA  VSS   retime

* -----------------------------------------------------------------------------
* Signal path
* -----------------------------------------------------------------------------

XSH     EXC   SNS   T     TB    OUT1  OUT1  VREF  RAIL  P1    P1B   P2    P2B   IBSH  VDDA  VSS   sample_hold
XINT    T     TB    AOUT  AOUT  VREF  RAIL  TR5   TR4   TR3   TR2   TR1   TR0
+       TRN5  TRN4  TRN3  TRN2  TRN1  TRN0  TA5   TA4   TA3   TA2   TA1   TA0
+       TAN5  TAN4  TAN3  TAN2  TAN1  TAN0  D     CRR   CHR   LNR   RSTR
+       P1    P1B   P2    P2B   P1E   P1EB  P2E   P2EB  IBINT VDDA  VSS   integrator
XCMP    AOUT  VREF  P2    D     IBCMP VDDA  VSS   comparator

* decision to the logic
XLSD    D     DEC   VDDD  VSS   levelshift_down

.ends cdc_top
