A2 loop gain in integration, hold and reset
* =============================================================================
* loop_int.sp    A2 return ratio, integration, hold and reset
* =============================================================================

* The integrator cell is the one under test (the drawn and extracted core
* where a layout exists). The other blocks are included here, and a
* configuration that lists them uses its own copies.
.include ../circuit/bias.sp
.include ../circuit/gaterail.sp
.include ../circuit/comparator.sp
.include ../circuit/sample_hold.sp
.include ../circuit/ota_sh.sp
.include common/loop_case.sp

.csparam vhigh = {vdd}

* -----------------------------------------------------------------------------
* Supply and phase levels, set for each configuration
* -----------------------------------------------------------------------------

Vdda    vdda    0       {vdd}
Vph1    ph1     0       {vdd}
Vph1b   ph1b    0       0
Vph2    ph2     0       0
Vph2b   ph2b    0       {vdd}
Vrst    rst     0       0

* In hold S has no DC path at all, and the operating point fails. The reset
* gate is therefore held at VREF + 0.8 V there, so that the reset switch leaks
* S to CIO in subthreshold. That resistance (well above 100 kohm at every
* corner) sits across the 9.6 pF of Ci and moves nothing near the crossover.
.csparam vleak = 1.8

* -----------------------------------------------------------------------------
* Signal path, A2 broken between OUT and CIO
* -----------------------------------------------------------------------------

Xcase   a1      a1      out     cio     t       sns     exc     vdda    ph1     ph1b    ph2
+       ph2b    rst     loop_case

Vprobe  cio     out     dc 0 ac 1
Iprobe  0       cio     dc 0 ac 0

* sensor at x = 0 with its pads
CSNS    exc     sns     2p
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* -----------------------------------------------------------------------------
* DC paths, open at every frequency of interest
* -----------------------------------------------------------------------------

* A1 in phi2 holds C(0) Vr / Cf above VREF. In integration A2 takes its DC
* level from CIO to S through T.
Vdc1    a1      l1      dc 0.417
Ldc1    l1      k1      1G
Sdc1    k1      sns     c1      0       dcpath
Ldc2    cio     k2      1G
Sdc2    k2      t       c2      0       dcpath
Vc1     c1      0       0
Vc2     c2      0       1
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15

* The comparator strobes in phi2 with its inputs nearly equal, so its latch
* is given a decided state to start from.
.nodeset v(xcase.xcmp.o1)={vdd} v(xcase.xcmp.o2)=0

* S starts at VREF. In hold its only DC path is the reset switch in
* subthreshold, and Newton from a cold start lost that point at ff_cold.
.nodeset v(xcase.xint.s)=1.0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let vh = vhigh
let vl = 0
let vk = vleak

* -----------------------------------------------------------------------------
* Integration (phi1): T on S, Ci in the loop
* -----------------------------------------------------------------------------

alter vph1 dc = $&vh
alter vph1b dc = $&vl
alter vph2 dc = $&vl
alter vph2b dc = $&vh
alter vrst dc = $&vl
alter vc1 dc = 0
alter vc2 dc = 1

* output level at the operating point
op
let level = v(out)
echo "out_integrate_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(out) / v(cio)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_integrate = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_integrate.dat loop_integrate
let low = real(loop_integrate[0])
echo "loop_integrate_low = $&low"

* -----------------------------------------------------------------------------
* Hold (phi2): Ci alone on S, comparator strobing
* -----------------------------------------------------------------------------

alter vph1 dc = $&vl
alter vph1b dc = $&vh
alter vph2 dc = $&vh
alter vph2b dc = $&vl
alter vrst dc = $&vk
alter vc1 dc = 1
alter vc2 dc = 0

* output level at the operating point
op
let level = v(out)
echo "out_hold_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(out) / v(cio)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_hold = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_hold.dat loop_hold
let low = real(loop_hold[0])
echo "loop_hold_low = $&low"

* -----------------------------------------------------------------------------
* Reset in phi1: Ci shorted, T on S
* -----------------------------------------------------------------------------

alter vph1 dc = $&vh
alter vph1b dc = $&vl
alter vph2 dc = $&vl
alter vph2b dc = $&vh
alter vrst dc = $&vh
alter vc1 dc = 0
alter vc2 dc = 0

* output level at the operating point
op
let level = v(out)
echo "out_reset_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(out) / v(cio)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_reset = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_reset.dat loop_reset
let low = real(loop_reset[0])
echo "loop_reset_low = $&low"

* -----------------------------------------------------------------------------
* Reset in phi2: Ci shorted, T on VREF
* -----------------------------------------------------------------------------

alter vph1 dc = $&vl
alter vph1b dc = $&vh
alter vph2 dc = $&vh
alter vph2b dc = $&vl
alter vrst dc = $&vh
alter vc1 dc = 1
alter vc2 dc = 0

* output level at the operating point
op
let level = v(out)
echo "out_reset_p2_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(out) / v(cio)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_reset_p2 = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_reset_p2.dat loop_reset_p2
let low = real(loop_reset_p2[0])
echo "loop_reset_p2_low = $&low"

.endc

.end
