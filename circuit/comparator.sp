* =============================================================================
* comparator.sp    Preamplifier, regenerative latch and SR output
* =============================================================================

.subckt comparator INP INN STROBE D IB VDDA VSS

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------

XMPB   IB   IB   VDDA  VDDA  sg13_hv_pmos w=4u  l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode for 5 uA, long for mirror accuracy
XMPT1  TAIL IB   VDDA  VDDA  sg13_hv_pmos w=4u  l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of two units, 10 uA tail
XMPT2  TAIL IB   VDDA  VDDA  sg13_hv_pmos w=4u  l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of two units, 10 uA tail

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------

* The pair sits in its own n-well tied to TAIL, to avoid the body effect that
* pushed TAIL towards VDDA at 2.7 V. The cross-coupled loads cancel two thirds
* of the diode conductance, for a gain of about 9 at a level of 0.8 to 1.0 V.
XMP1   OA   INP  TAIL  TAIL  sg13_hv_pmos w=20u l=1u    ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u $ wide for gm and low offset near weak inversion
XMP2   OB   INN  TAIL  TAIL  sg13_hv_pmos w=20u l=1u    ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u $ matched to MP1
XMN1   OA   OA   VSS   VSS   sg13_hv_nmos w=3u   l=4u    ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ diode load, large area for matching
XMN2   OB   OB   VSS   VSS   sg13_hv_nmos w=3u   l=4u    ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ matched to MN1
XMX1   OA   OB   VSS   VSS   sg13_hv_nmos w=2u   l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ two thirds of MN1, stays well short of latching
XMX2   OB   OA   VSS   VSS   sg13_hv_nmos w=2u   l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to MX1

* -----------------------------------------------------------------------------
* Strobe inverter
* -----------------------------------------------------------------------------

XMNS   SB   STROBE VSS  VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ drives tail and four reset gates
XMPS   SB   STROBE VDDA VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ balanced with MNS

* -----------------------------------------------------------------------------
* Regenerative latch, PMOS input, reset low while STROBE is low
* -----------------------------------------------------------------------------

XMLT   S    SB   VDDA  VDDA  sg13_hv_pmos w=4u  l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ clocked tail, fast turn-on
XML1   X1   OA   S     VDDA  sg13_hv_pmos w=4u  l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ input pair, wider than minimum for matching
XML2   X2   OB   S     VDDA  sg13_hv_pmos w=4u  l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ matched to ML1
XMLC1  O1   O2   X1    VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cross-coupled PMOS
XMLC2  O2   O1   X2    VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to MLC1
XMLN1  O1   O2   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ cross-coupled NMOS
XMLN2  O2   O1   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to MLN1
XMR1   O1   SB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ reset, minimum size
XMR2   O2   SB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ reset, minimum size
XMR3   X1   SB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ clears the memory of the last decision
XMR4   X2   SB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ clears the memory of the last decision

* -----------------------------------------------------------------------------
* Latch output inverters
* -----------------------------------------------------------------------------

* O1 and O2 see only these inverters, whose input capacitance does not depend
* on the stored decision. A NOR latch loaded them directly and the state-dependent
* Miller capacitance made each decision favour the opposite of the last one.
XMIN1  S1B  O1   VSS   VSS   sg13_hv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ weak for a trip point above the latch common mode
XMIP1  S1B  O1   VDDA  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ strong for a trip point above the latch common mode
XMIN2  S2B  O2   VSS   VSS   sg13_hv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ matched to MIN1
XMIP2  S2B  O2   VDDA  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to MIP1

* -----------------------------------------------------------------------------
* SR output latch (NAND pair), holds while S1B and S2B are both high
* -----------------------------------------------------------------------------

XMQN1  Q    S1B  QM    VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ series pair, doubled
XMQN2  QM   QB   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ series pair, doubled
XMQP1  Q    S1B  VDDA  VDDA  sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ sets Q, light load
XMQP2  Q    QB   VDDA  VDDA  sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ holding only
XMBN1  QB   S2B  QBM   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to MQN1
XMBN2  QBM  Q    VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to MQN2
XMBP1  QB   S2B  VDDA  VDDA  sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to MQP1
XMBP2  QB   Q    VDDA  VDDA  sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to MQP2

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------

XMDN   D    QB   VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 50 fF of gates in about 1 ns
XMDP   D    QB   VDDA  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ balanced with MDN
XMDDN  QD   Q    VSS   VSS   sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ dummy, loads Q like D loads QB
XMDDP  QD   Q    VDDA  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ dummy, loads Q like D loads QB

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

CwOA   OA   VSS  2f
CwOB   OB   VSS  2f
CwO1   O1   VSS  2f
CwO2   O2   VSS  2f
CwD    D    VSS  20f

.ends comparator
