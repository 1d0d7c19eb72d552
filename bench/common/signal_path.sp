* =============================================================================
* signal_path.sp    Signal path without logic or level shifters
* =============================================================================

.include values.sp
.include ../../circuit/sample_hold.sp

* Each bench sets tclk, drives rst_s, cren_s and chen_s at VDDA levels and
* puts its sensor between exc and sns. Cycle k is phi2 from k tclk and phi1
* from (k + 0.5) tclk.

* Every run with ngspice's default truncation tolerance stopped with a
* timestep too small at the clock generator's SLOW2 to B2 edge (tt, ss_cold,
* ff_cold), so the tolerance stays at the converter benches' value. KLU, not
* Sparse, because Sparse spent five times longer factoring at ss_cold.
.options trtol=1 klu

* =============================================================================
* Supplies, reference and clock
* =============================================================================

* The run starts from an operating point in phi1 with the supplies up. From a
* supply ramp the gate rail takes about 5 us to charge its 4 pF, and every
* clock cycle until then costs as much as a measured one.
VDDA    vdda_s  0       {vdd}
RDDA    vdda_s  vdda    0.5
CDDA    vdda    0       1n
VREF    vref_s  0       1.0
RREF    vref_s  vref    100

* on-chip VREF decoupling, 10 units of 400 fF
XCDR1   vref    0       cap_cmim w=16.28u l=16.28u
XCDR2   vref    0       cap_cmim w=16.28u l=16.28u
XCDR3   vref    0       cap_cmim w=16.28u l=16.28u
XCDR4   vref    0       cap_cmim w=16.28u l=16.28u
XCDR5   vref    0       cap_cmim w=16.28u l=16.28u
XCDR6   vref    0       cap_cmim w=16.28u l=16.28u
XCDR7   vref    0       cap_cmim w=16.28u l=16.28u
XCDR8   vref    0       cap_cmim w=16.28u l=16.28u
XCDR9   vref    0       cap_cmim w=16.28u l=16.28u
XCDR10  vref    0       cap_cmim w=16.28u l=16.28u

* CLK at VDDA level, high at the operating point and falling at time zero
VCLK    clk_s   0       PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
RCLK    clk_s   clk     50

* =============================================================================
* Enables and trim bits at VDDA level
* =============================================================================

RRST    rst_s   int_rst 50
RCREN   cren_s  cr_en   50
RCHEN   chen_s  ch_en   50
RLIN    lin_s   lin_en  50

VT0     t0_s    0       {vdd*bit0}
RT0     t0_s    tr0     50
VTN0    tn0_s   0       {vdd*(1-bit0)}
RTN0    tn0_s   trn0    50
VT1     t1_s    0       {vdd*bit1}
RT1     t1_s    tr1     50
VTN1    tn1_s   0       {vdd*(1-bit1)}
RTN1    tn1_s   trn1    50
VT2     t2_s    0       {vdd*bit2}
RT2     t2_s    tr2     50
VTN2    tn2_s   0       {vdd*(1-bit2)}
RTN2    tn2_s   trn2    50
VT3     t3_s    0       {vdd*bit3}
RT3     t3_s    tr3     50
VTN3    tn3_s   0       {vdd*(1-bit3)}
RTN3    tn3_s   trn3    50
VT4     t4_s    0       {vdd*bit4}
RT4     t4_s    tr4     50
VTN4    tn4_s   0       {vdd*(1-bit4)}
RTN4    tn4_s   trn4    50
VT5     t5_s    0       {vdd*bit5}
RT5     t5_s    tr5     50
VTN5    tn5_s   0       {vdd*(1-bit5)}
RTN5    tn5_s   trn5    50

VA0     a0_s    0       {vdd*abit0}
RA0     a0_s    ta0     50
VAN0    an0_s   0       {vdd*(1-abit0)}
RAN0    an0_s   tan0    50
VA1     a1_s    0       {vdd*abit1}
RA1     a1_s    ta1     50
VAN1    an1_s   0       {vdd*(1-abit1)}
RAN1    an1_s   tan1    50
VA2     a2_s    0       {vdd*abit2}
RA2     a2_s    ta2     50
VAN2    an2_s   0       {vdd*(1-abit2)}
RAN2    an2_s   tan2    50
VA3     a3_s    0       {vdd*abit3}
RA3     a3_s    ta3     50
VAN3    an3_s   0       {vdd*(1-abit3)}
RAN3    an3_s   tan3    50
VA4     a4_s    0       {vdd*abit4}
RA4     a4_s    ta4     50
VAN4    an4_s   0       {vdd*(1-abit4)}
RAN4    an4_s   tan4    50
VA5     a5_s    0       {vdd*abit5}
RA5     a5_s    ta5     50
VAN5    an5_s   0       {vdd*(1-abit5)}
RAN5    an5_s   tan5    50

* =============================================================================
* Blocks, joined as in cdc_top
* =============================================================================

XBIAS   vdda  0     ibsh  ibint ibcmp ibgr  bias
XRAIL   vref  rail  ibgr  vdda  0     gaterail
XCLK    clk   p1    p1b   p2    p2b   p1e   p1eb  p2e   p2eb  vdda  0     clockgen

XSH     exc   sns   t     tb    out1  out1  vref  rail  p1    p1b   p2    p2b   ibsh  vdda  0     sample_hold
XINT    t     tb    aout  aout  vref  rail  tr5   tr4   tr3   tr2   tr1   tr0
+       trn5  trn4  trn3  trn2  trn1  trn0  ta5   ta4   ta3   ta2   ta1   ta0
+       tan5  tan4  tan3  tan2  tan1  tan0  d     cr_en ch_en lin_en int_rst
+       p1    p1b   p2    p2b   p1e   p1eb  p2e   p2eb  ibint vdda  0     integrator
XCMP    aout  vref  p2    d     ibcmp vdda  0     comparator

* sensor pads
CPEXC   exc     0       1p
CPSNS   sns     0       1p
