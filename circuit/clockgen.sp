* =============================================================================
* clockgen.sp    Non-overlapping two-phase clock with early phases
* =============================================================================

.subckt clockgen CLK P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSS

* -----------------------------------------------------------------------------
* Clock input
* -----------------------------------------------------------------------------

XMNC1  CLKB   CLK    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the level shifter
XMPC1  CLKB   CLK    VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MNC1
XMNC2  CLKD   CLKB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one NOR input
XMPC2  CLKD   CLKB   VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MNC2

* -----------------------------------------------------------------------------
* Phase 1 (CLK high)
* -----------------------------------------------------------------------------

* NOR of CLKB and the late copy of phase 2
XMN1A  A1     CLKB   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends phase 1 promptly on CLK fall
XMN1B  A1     LATE2  VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as MN1A
XMP1A  N1     CLKB   VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMP1B  A1     LATE2  N1    VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled

* Main delay, sets how much earlier P1E falls than P1
XMN1C  SLOW1  A1     VSS   VSS   sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, about 4 ns at ff cold
XMP1C  SLOW1  A1     VDDA  VDDA  sg13_hv_pmos w=1u   l=3u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, matched to MN1C
XC1S   SLOW1  VSS    cap_cmim w=6.9u l=6.9u $ 72 fF delay capacitor
XMN1D  B1     SLOW1  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to limit crowbar current on the slow edge
XMP1D  B1     SLOW1  VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN1D

* Output drivers
XMN1E  P1B    B1     VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 fF in about 1 ns
XMP1E  P1B    B1     VDDA  VDDA  sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced with MN1E
XMN1F  B1N    B1     VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ predriver for P1
XMP1F  B1N    B1     VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN1F
XMN1G  P1     B1N    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 fF in about 1 ns
XMP1G  P1     B1N    VDDA  VDDA  sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced with MN1G

* Late copy, gates the early phase on and phase 2 off
XMN1H  SLOW1L B1     VSS   VSS   sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, sets half the gap
XMP1H  SLOW1L B1     VDDA  VDDA  sg13_hv_pmos w=1u   l=3u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, matched to MN1H
XC1L   SLOW1L VSS    cap_cmim w=6.9u l=6.9u $ 72 fF delay capacitor
XMN1I  LATE1  SLOW1L VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to limit crowbar current on the slow edge
XMP1I  LATE1  SLOW1L VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN1I

* Early phase, NAND of A1 and LATE1
XMN1J  E1N    A1     M1    VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMN1K  M1     LATE1  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMP1J  E1N    A1     VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load only
XMP1K  E1N    LATE1  VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load only
XMN1L  P1E    E1N    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 150 fF in about 1 ns
XMP1L  P1E    E1N    VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN1L
XMN1M  E1     E1N    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ predriver for P1EB
XMP1M  E1     E1N    VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN1M
XMN1N  P1EB   E1     VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 150 fF in about 1 ns
XMP1N  P1EB   E1     VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN1N

* -----------------------------------------------------------------------------
* Phase 2 (CLK low)
* -----------------------------------------------------------------------------

* NOR of CLKD and the late copy of phase 1
XMN2A  A2     CLKD   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends phase 2 promptly on CLK rise
XMN2B  A2     LATE1  VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as MN2A
XMP2A  N2     CLKD   VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMP2B  A2     LATE1  N2    VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled

* Main delay, sets how much earlier P2E falls than P2
XMN2C  SLOW2  A2     VSS   VSS   sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, about 4 ns at ff cold
XMP2C  SLOW2  A2     VDDA  VDDA  sg13_hv_pmos w=1u   l=3u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, matched to MN2C
XC2S   SLOW2  VSS    cap_cmim w=6.9u l=6.9u $ 72 fF delay capacitor
XMN2D  B2     SLOW2  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to limit crowbar current on the slow edge
XMP2D  B2     SLOW2  VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN2D

* Output drivers
XMN2E  P2B    B2     VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 fF in about 1 ns
XMP2E  P2B    B2     VDDA  VDDA  sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced with MN2E
XMN2F  B2N    B2     VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ predriver for P2
XMP2F  B2N    B2     VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN2F
XMN2G  P2     B2N    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 fF in about 1 ns
XMP2G  P2     B2N    VDDA  VDDA  sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced with MN2G

* Late copy, gates the early phase on and phase 1 off
XMN2H  SLOW2L B2     VSS   VSS   sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, sets half the gap
XMP2H  SLOW2L B2     VDDA  VDDA  sg13_hv_pmos w=1u   l=3u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, matched to MN2H
XC2L   SLOW2L VSS    cap_cmim w=6.9u l=6.9u $ 72 fF delay capacitor
XMN2I  LATE2  SLOW2L VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to limit crowbar current on the slow edge
XMP2I  LATE2  SLOW2L VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN2I

* Early phase, NAND of A2 and LATE2
XMN2J  E2N    A2     M2    VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMN2K  M2     LATE2  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMP2J  E2N    A2     VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load only
XMP2K  E2N    LATE2  VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load only
XMN2L  P2E    E2N    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 150 fF in about 1 ns
XMP2L  P2E    E2N    VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN2L
XMN2M  E2     E2N    VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ predriver for P2EB
XMP2M  E2     E2N    VDDA  VDDA  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with MN2M
XMN2N  P2EB   E2     VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 150 fF in about 1 ns
XMP2N  P2EB   E2     VDDA  VDDA  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced with MN2N

* -----------------------------------------------------------------------------
* Estimated wire loads until the layout exists
* -----------------------------------------------------------------------------

* Cross-couple runs between the two phase halves
CwLATE1  LATE1  VSS  10f
CwLATE2  LATE2  VSS  10f
CwA1     A1     VSS  3f
CwA2     A2     VSS  3f
CwB1     B1     VSS  3f
CwB2     B2     VSS  3f

.ends clockgen
