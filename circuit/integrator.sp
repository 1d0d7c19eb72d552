* =============================================================================
* integrator.sp    Charge-balancing integrator with offset and reference arrays
* =============================================================================

.subckt integrator T TB OUT CIO VREF RAIL TR5 TR4 TR3 TR2 TR1 TR0 TRN5 TRN4 TRN3 TRN2 TRN1 TRN0
+ TA5 TA4 TA3 TA2 TA1 TA0 TAN5 TAN4 TAN3 TAN2 TAN1 TAN0
+ D CR_EN CH_EN LIN_EN RST P1 P1B P2 P2B P1E P1EB P2E P2EB IB VDDA VSS

* -----------------------------------------------------------------------------
* Integrator A2 and Ci
* -----------------------------------------------------------------------------

XA2     VREF  S     OUT   IB    VDDA  VSS   ota_int

* Ci, 24 units of 400 fF, so that one Cr step is 0.25 V. Its bottom plates
* and the reset switch sit on CIO, joined to OUT one level up, so that a loop
* bench can break every feedback path of A2 at that junction.
XCI1    S     CIO   cap_cmim w=16.24u l=16.24u
XCI2    S     CIO   cap_cmim w=16.24u l=16.24u
XCI3    S     CIO   cap_cmim w=16.24u l=16.24u
XCI4    S     CIO   cap_cmim w=16.24u l=16.24u
XCI5    S     CIO   cap_cmim w=16.24u l=16.24u
XCI6    S     CIO   cap_cmim w=16.24u l=16.24u
XCI7    S     CIO   cap_cmim w=16.24u l=16.24u
XCI8    S     CIO   cap_cmim w=16.24u l=16.24u
XCI9    S     CIO   cap_cmim w=16.24u l=16.24u
XCI10   S     CIO   cap_cmim w=16.24u l=16.24u
XCI11   S     CIO   cap_cmim w=16.24u l=16.24u
XCI12   S     CIO   cap_cmim w=16.24u l=16.24u
XCI13   S     CIO   cap_cmim w=16.24u l=16.24u
XCI14   S     CIO   cap_cmim w=16.24u l=16.24u
XCI15   S     CIO   cap_cmim w=16.24u l=16.24u
XCI16   S     CIO   cap_cmim w=16.24u l=16.24u
XCI17   S     CIO   cap_cmim w=16.24u l=16.24u
XCI18   S     CIO   cap_cmim w=16.24u l=16.24u
XCI19   S     CIO   cap_cmim w=16.24u l=16.24u
XCI20   S     CIO   cap_cmim w=16.24u l=16.24u
XCI21   S     CIO   cap_cmim w=16.24u l=16.24u
XCI22   S     CIO   cap_cmim w=16.24u l=16.24u
XCI23   S     CIO   cap_cmim w=16.24u l=16.24u
XCI24   S     CIO   cap_cmim w=16.24u l=16.24u

XMRST   S     RST   CIO   VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clears Ci in tens of ns, leakage at 125 C far below a count

* -----------------------------------------------------------------------------
* T switches with half-size dummies
* -----------------------------------------------------------------------------

XMTV    T     GTV   VREF  VSS   sg13_hv_nmos w=9u l=0.45u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ 0.9 to 1.6 kohm at the rail's overdrive, so T settles in phi2 of a 2 MHz clock
XMTVD   T     GTVB  T     VSS   sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ dummy on T, which holds the charge that is integrated
XMTS    T     GTS   S     VSS   sg13_hv_nmos w=9u l=0.45u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ same size as the VREF switch so that the two injections are alike
XMTSD   S     GTSB  S     VSS   sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ dummy on S, the integrated side

* Gate drivers from RAIL, early phases so that T opens before the bottom plates move
XDTV    P2EB  GTV   RAIL  VSS   integrator_railinv
XDTVD   P2E   GTVB  RAIL  VSS   integrator_railinv
XDTS    P1EB  GTS   RAIL  VSS   integrator_railinv
XDTSD   P1E   GTSB  RAIL  VSS   integrator_railinv

* -----------------------------------------------------------------------------
* Offset capacitor Cc, 4 units and the 6-bit trim
* -----------------------------------------------------------------------------

XCC1    T     CCB   cap_cmim w=16.24u l=16.24u
XCC2    T     CCB   cap_cmim w=16.24u l=16.24u
XCC3    T     CCB   cap_cmim w=16.24u l=16.24u
XCC4    T     CCB   cap_cmim w=16.24u l=16.24u

XMCR    CCB   P1    VREF  VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Cc and the set trim bits, up to 2.2 pF, settle in a few ns
XMCG    CCB   P2    VSS   VSS   sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ full drive to ground

* bit 0, 1 units of 10 fF
XCT0_1  T     TB0   cap_cmim w=2.53u l=2.53u

* bit 1, 2 units of 10 fF
XCT1_1  T     TB1   cap_cmim w=2.53u l=2.53u
XCT1_2  T     TB1   cap_cmim w=2.53u l=2.53u

* bit 2, 4 units of 10 fF
XCT2_1  T     TB2   cap_cmim w=2.53u l=2.53u
XCT2_2  T     TB2   cap_cmim w=2.53u l=2.53u
XCT2_3  T     TB2   cap_cmim w=2.53u l=2.53u
XCT2_4  T     TB2   cap_cmim w=2.53u l=2.53u

* bit 3, 8 units of 10 fF
XCT3_1  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_2  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_3  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_4  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_5  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_6  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_7  T     TB3   cap_cmim w=2.53u l=2.53u
XCT3_8  T     TB3   cap_cmim w=2.53u l=2.53u

* bit 4, 16 units of 10 fF
XCT4_1  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_2  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_3  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_4  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_5  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_6  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_7  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_8  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_9  T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_10 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_11 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_12 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_13 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_14 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_15 T     TB4   cap_cmim w=2.53u l=2.53u
XCT4_16 T     TB4   cap_cmim w=2.53u l=2.53u

* bit 5, 32 units of 10 fF
XCT5_1  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_2  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_3  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_4  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_5  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_6  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_7  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_8  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_9  T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_10 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_11 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_12 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_13 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_14 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_15 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_16 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_17 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_18 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_19 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_20 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_21 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_22 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_23 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_24 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_25 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_26 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_27 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_28 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_29 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_30 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_31 T     TB5   cap_cmim w=2.53u l=2.53u
XCT5_32 T     TB5   cap_cmim w=2.53u l=2.53u

* Trim bits are static during a conversion, so a set bit ties its bottom plates
* to Cc's and a cleared bit holds them at VSS. No trim gate switches per cycle,
* and each bit comes with its complement from its level shifter.
XMTP0   TB0   TR0   CCB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTG0   TB0   TRN0  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMTP1   TB1   TR1   CCB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTG1   TB1   TRN1  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMTP2   TB2   TR2   CCB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTG2   TB2   TRN2  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMTP3   TB3   TR3   CCB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTG3   TB3   TRN3  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMTP4   TB4   TR4   CCB   VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTG4   TB4   TRN4  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMTP5   TB5   TR5   CCB   VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ passes 0 to 1 V with at least 1.7 V of overdrive
XMTG5   TB5   TRN5  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds a cleared bit at VSS

* -----------------------------------------------------------------------------
* Reference capacitor Cr, switched by the held decision
* -----------------------------------------------------------------------------

XCR1    T     CRB   cap_cmim w=16.24u l=16.24u
XCR2    T     CRB   cap_cmim w=16.24u l=16.24u
XCR3    T     CRB   cap_cmim w=16.24u l=16.24u
XCR4    T     CRB   cap_cmim w=16.24u l=16.24u
XCR5    T     CRB   cap_cmim w=16.24u l=16.24u
XCR6    T     CRB   cap_cmim w=16.24u l=16.24u

XCRG    D     CR_EN CRSEL VDDA  VSS   integrator_and
XCRS    CRSEL GRR   GGR   P1    P2B   VDDA  VSS   integrator_select
XMRR    CRB   GRR   VREF  VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2.4 pF to VREF, about 30 ns to 0.02 % at 2.7 V
XMRG    CRB   GGR   VSS   VSS   sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ full drive to ground

* -----------------------------------------------------------------------------
* Half-step capacitor Ch, first cycle only
* -----------------------------------------------------------------------------

XCH1    T     CHB   cap_cmim w=16.24u l=16.24u
XCH2    T     CHB   cap_cmim w=16.24u l=16.24u
XCH3    T     CHB   cap_cmim w=16.24u l=16.24u

XCHS    CH_EN GRH   GGH   P1    P2B   VDDA  VSS   integrator_select
XMHR    CHB   GRH   VREF  VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.2 pF to VREF
XMHG    CHB   GGH   VSS   VSS   sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ full drive to ground

* -----------------------------------------------------------------------------
* TB switches for LIN, with half-size dummies
* -----------------------------------------------------------------------------

* TB carries CHb (4 pF), so its switches are scaled from the T switches by
* CHb against T's capacitance. TB follows T in every cycle except in the phi1
* of a LIN decision of 1, where it stays on VREF.
XMBV    TB    GBV   VREF  VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4 pF in a few ns at the rail's overdrive
XMBVD   TB    GBVB  TB    VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy on TB
XMBS    TB    GBS   S     VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same size as the VREF switch
XMBSD   S     GBSB  S     VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy on S

* held decision gated by LIN
XLG     D     LIN_EN DLB  VDDA  VSS   integrator_nand
XLI     DLB   DL    VDDA  VSS   integrator_inv
XLS     P1E   DLB   NBS   VDDA  VSS   integrator_nand
XLSI    NBS   ABS   VDDA  VSS   integrator_inv
XLV     P2EB  DLB   NBV   VDDA  VSS   integrator_nand
XLVI    NBV   ABV   VDDA  VSS   integrator_inv

* gate drivers from RAIL
XDBS    NBS   GBS   RAIL  VSS   integrator_railinv
XDBSD   ABS   GBSB  RAIL  VSS   integrator_railinv
XDBV    ABV   GBV   RAIL  VSS   integrator_railinv
XDBVD   NBV   GBVB  RAIL  VSS   integrator_railinv

* -----------------------------------------------------------------------------
* LIN reference capacitor Calpha, 2 units and the 6-bit trim
* -----------------------------------------------------------------------------

XCA1    T     CAB   cap_cmim w=16.24u l=16.24u
XCA2    T     CAB   cap_cmim w=16.24u l=16.24u

* The bottom plate rests on VREF and drops to VSS only in the phi1 of a LIN
* decision of 1, so Calpha adds charge of the sensor's sign.
XCAS    DL    GAG   GAR   P1    P2B   VDDA  VSS   integrator_select
XMAR    CAB   GAR   VREF  VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.1 to 1.5 pF back to VREF, as the Ch switch
XMAG    CAB   GAG   VSS   VSS   sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ full drive to ground

* bit 0, 1 units of 10 fF
XCA0_1  T     AB0   cap_cmim w=2.53u l=2.53u

* bit 1, 2 units of 10 fF
XCA1_1  T     AB1   cap_cmim w=2.53u l=2.53u
XCA1_2  T     AB1   cap_cmim w=2.53u l=2.53u

* bit 2, 4 units of 10 fF
XCA2_1  T     AB2   cap_cmim w=2.53u l=2.53u
XCA2_2  T     AB2   cap_cmim w=2.53u l=2.53u
XCA2_3  T     AB2   cap_cmim w=2.53u l=2.53u
XCA2_4  T     AB2   cap_cmim w=2.53u l=2.53u

* bit 3, 8 units of 10 fF
XCA3_1  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_2  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_3  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_4  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_5  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_6  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_7  T     AB3   cap_cmim w=2.53u l=2.53u
XCA3_8  T     AB3   cap_cmim w=2.53u l=2.53u

* bit 4, 16 units of 10 fF
XCA4_1  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_2  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_3  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_4  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_5  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_6  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_7  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_8  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_9  T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_10 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_11 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_12 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_13 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_14 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_15 T     AB4   cap_cmim w=2.53u l=2.53u
XCA4_16 T     AB4   cap_cmim w=2.53u l=2.53u

* bit 5, 32 units of 10 fF
XCA5_1  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_2  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_3  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_4  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_5  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_6  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_7  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_8  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_9  T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_10 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_11 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_12 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_13 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_14 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_15 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_16 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_17 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_18 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_19 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_20 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_21 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_22 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_23 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_24 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_25 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_26 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_27 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_28 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_29 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_30 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_31 T     AB5   cap_cmim w=2.53u l=2.53u
XCA5_32 T     AB5   cap_cmim w=2.53u l=2.53u

* Static like the Cc trim
XMAP0   AB0   TA0   CAB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAN0   AB0   TAN0  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMAP1   AB1   TA1   CAB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAN1   AB1   TAN1  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMAP2   AB2   TA2   CAB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAN2   AB2   TAN2  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMAP3   AB3   TA3   CAB   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAN3   AB3   TAN3  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMAP4   AB4   TA4   CAB   VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN4   AB4   TAN4  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMAP5   AB5   TA5   CAB   VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN5   AB5   TAN5  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends integrator

* -----------------------------------------------------------------------------
* Bottom-plate switch control
* -----------------------------------------------------------------------------

* GREF follows P1 while SEL is set, GGND follows P2 then and stays high otherwise
.subckt integrator_select SEL GREF GGND P1 P2B VDDA VSS
XNR     P1    SEL   NR    VDDA  VSS   integrator_nand
XIR     NR    GREF  VDDA  VSS   integrator_inv
XNG     P2B   SEL   GGND  VDDA  VSS   integrator_nand
.ends integrator_select

.subckt integrator_and A B Y VDDA VSS
XN      A     B     NY    VDDA  VSS   integrator_nand
XI      NY    Y     VDDA  VSS   integrator_inv
.ends integrator_and

.subckt integrator_nand A B Y VDDA VSS
XMNA    Y     A     NM    VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, twice the inverter NMOS
XMNB    NM    B     VSS   VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, twice the inverter NMOS
XMPA    Y     A     VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one on at a time, as the inverter PMOS
XMPB    Y     B     VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one on at a time, as the inverter PMOS
.ends integrator_nand

.subckt integrator_inv A Y VDDA VSS
XMN     Y     A     VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives a switch gate
XMP     Y     A     VDDA  VDDA  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS for similar edges
.ends integrator_inv

* -----------------------------------------------------------------------------
* Inverter powered from the gate rail
* -----------------------------------------------------------------------------

.subckt integrator_railinv IN OUT RAIL VSS
XMN     OUT   IN    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives one switch gate
XMP     OUT   IN    RAIL  RAIL  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS for similar edges
.ends integrator_railinv
