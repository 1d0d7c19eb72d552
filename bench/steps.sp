* steps: integrator steps at x = 0.75 and x = 0 over the Cr step, signal path

.param tclk   = 1u
.param first  = 2
.param tstop  = {(first + 3.6)*tclk}

.include common/signal_path.sp

* =============================================================================
* Reset, then three integrations
* =============================================================================

* Integrations in the phi1 of cycles first to first + 2: x = 0.75 with Cr
* off, x = 0.75 with Cr on (the comparator decides 1 on the state left by the
* first) and x = 0 with Cr off. The reset opens early in phi2, so that A2 has
* settled from the reset switch's charge well before the output is read late
* in that phi2. CR_EN moves in the middle of phi2, where no gate follows it.
VRST    rst_s   0       PWL(0 {vdd} {(first+0.1)*tclk} {vdd} {(first+0.1)*tclk+2n} 0)
VLIN    lin_s   0       0
VCREN   cren_s  0       PWL(0 0 {(first+1.25)*tclk} 0 {(first+1.25)*tclk+2n} {vdd}
+                           {(first+2.25)*tclk} {vdd} {(first+2.25)*tclk+2n} 0)
VCHEN   chen_s  0       0

* =============================================================================
* Sensor, stepped from x = 0.75 to 0 in phi1
* =============================================================================

* Sampling x = 0.75 moves VREF and A2's output until about 0.7 of phi2. The
* reads come later, so the sensor can change in the phi1 of the Cr step.
CSNS    exc     sns     {cs1}
CX3     x3      sns     {cs3-cs1}
SX3     exc     x3      xsel    0       sensor_switch
VSEL    xsel    0       PWL(0 {vdd} {(first+1.75)*tclk} {vdd} {(first+1.75)*tclk+1n} 0)
.model sensor_switch sw vt=1.0 vh=0.1 ron=1 roff=1e13

* =============================================================================
* Analysis and figures
* =============================================================================

* The operating point of a mismatch sample can fail in every stepping mode,
* even from nodesets, so the bistable parts (bias core, clock generator,
* comparator latch) and the high-impedance nodes of the gate rail, A1 and A2
* are held at the levels of a converged sample at tt in phi1 while the
* operating point is found, and released at time zero. The first integration
* comes two cycles later. The A2 names are those of the extracted integrator.
.ic v(xbias.p)={vdd-0.82} v(xbias.n1)=0.67 v(xbias.vcn)=1.77 v(xbias.n3)=0.81 v(xbias.su)=0.02
.ic v(xclk.late1)={vdd} v(xclk.late2)=0 v(xclk.slow1)=0 v(xclk.slow2)={vdd}
+ v(xcmp.o1)=0 v(xcmp.o2)=0 v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.qm)=0
.ic v(rail)=2.21 v(xrail.r1)=1.19 v(xrail.r2)=1.08
+ v(xsh.xa1.tail)=1.61 v(xsh.xa1.d1)=0.77 v(xsh.xa1.d2)=0.76 v(xsh.xa1.nx)=0.7 v(xsh.xa1.sink)=0.53
+ v(xsh.xa1.p2)={vdd-0.81} v(xsh.xa1.adp)={vdd-0.62} v(xsh.xa1.src)={vdd-0.4} v(xsh.xa1.rdn)=0.32
+ v(out1)=1 v(sns)=1 v(t)=1 v(tb)=1 v(aout)=1 v(xint.s)=1
+ v(xint.xa2_tail)=1.63 v(xint.xa2_fl)=0.39 v(xint.xa2_fr)=0.38 v(xint.xa2_x)={vdd-0.82}
+ v(xint.xa2_y)={vdd-0.28} v(xint.xa2_z)={vdd-0.28}

.tran 5n {tstop} 0 5n
.save v(clk) v(xsel) v(aout) v(d) v(cr_en) v(ch_en) v(int_rst)

.control
run
set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let xsel  = v(xsel)
let out   = v(aout)
let d     = v(d)
let cr_en = v(cr_en)
let ch_en = v(ch_en)
let rst   = v(int_rst)
wrdata steps.dat clk out xsel cr_en ch_en d rst
.endc

.end
