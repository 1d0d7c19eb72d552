A1 loop gain in the transfer and reset phases
* =============================================================================
* loop_sh.sp    A1 return ratio, transfer and reset phases
* =============================================================================

* A1 is reached through the sample/hold cell with its own Cf, CH and reset
* switch, and CH lands on the integrator's T node. A configuration that lists
* these blocks uses its own copies.
.include ../circuit/bias.sp
.include ../circuit/gaterail.sp
.include ../circuit/comparator.sp
.include ../circuit/sample_hold.sp
.include ../circuit/ota_sh.sp
.include common/loop_case.sp

.csparam vhigh = {vdd}
.csparam vleak = 1.8

* -----------------------------------------------------------------------------
* Supply and phase levels, set for each configuration
* -----------------------------------------------------------------------------

Vdda    vdda    0       {vdd}
Vph1    ph1     0       {vdd}
Vph1b   ph1b    0       0
Vph2    ph2     0       0
Vph2b   ph2b    0       {vdd}
Vrst    rst     0       0

* -----------------------------------------------------------------------------
* Signal path, A1 broken between its output and CFO
* -----------------------------------------------------------------------------

Xcase   a1      a1f     out     out     t       sns     exc     vdda    ph1     ph1b    ph2
+       ph2b    rst     loop_case

Vprobe  a1f     a1      dc 0 ac 1
Iprobe  0       a1f     dc 0 ac 0

* sensor with its pads, x = 0 until altered
CSNS    exc     sns     2p
CPEXC   exc     0       1p
CPSNS   sns     0       1p

* -----------------------------------------------------------------------------
* DC paths, open at every frequency of interest
* -----------------------------------------------------------------------------

* A1 in phi2 holds C(x) Vr / Cf above VREF. A2 in phi1 takes its DC level
* from its output to S through T. In phi2 S has no DC path at all, so the
* reset gate is held at VREF + 0.8 V and the reset switch leaks S to OUT in
* subthreshold, far below the crossover.
Vdc1    a1f     l1      dc 0.417
Ldc1    l1      k1      1G
Sdc1    k1      sns     c1      0       dcpath
Ldc2    out     k2      1G
Sdc2    k2      t       c2      0       dcpath
Vc1     c1      0       0
Vc2     c2      0       1
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15

* The comparator strobes in phi2 with its inputs nearly equal, so its latch
* is given a decided state to start from.
.nodeset v(xcase.xcmp.o1)={vdd} v(xcase.xcmp.o2)=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let vh = vhigh
let vl = 0
let vk = vleak

* The phi2 operating points are found from the phi1 one, which Newton reaches
* from scratch.

* -----------------------------------------------------------------------------
* Reset (phi1): A1 follows through its reset switch, T on S
* -----------------------------------------------------------------------------

alter vph1 dc = $&vh
alter vph1b dc = $&vl
alter vph2 dc = $&vl
alter vph2b dc = $&vh
alter vrst dc = $&vl
alter vc1 dc = 0
alter vc2 dc = 1
alter @csns[capacitance] = 2e-12
alter vdc1 dc = 0.417

* output level at the operating point
op
let level = v(a1)
echo "a1_reset_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(a1) / v(a1f)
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
* Transfer (phi2) at x = 0, highest feedback factor
* -----------------------------------------------------------------------------

alter vph1 dc = $&vl
alter vph1b dc = $&vh
alter vph2 dc = $&vh
alter vph2b dc = $&vl
alter vrst dc = $&vk
alter vc1 dc = 1
alter vc2 dc = 0
alter @csns[capacitance] = 2e-12
alter vdc1 dc = 0.417

* output level at the operating point
op
let level = v(a1)
echo "a1_transfer_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(a1) / v(a1f)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_transfer = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_transfer.dat loop_transfer
let low = real(loop_transfer[0])
echo "loop_transfer_low = $&low"

* -----------------------------------------------------------------------------
* Transfer (phi2) at x = 0.75, lowest feedback factor
* -----------------------------------------------------------------------------

alter vph1 dc = $&vl
alter vph1b dc = $&vh
alter vph2 dc = $&vh
alter vph2b dc = $&vl
alter vrst dc = $&vk
alter vc1 dc = 1
alter vc2 dc = 0
alter @csns[capacitance] = 4.16e-12
alter vdc1 dc = 0.867

* output level at the operating point
op
let level = v(a1)
echo "a1_full_v = $&level"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(a1) / v(a1f)
set vplot = $curplot

* current injection, then Middlebrook's combination
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$vplot}.tv
let loop_full = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_full.dat loop_full
let low = real(loop_full[0])
echo "loop_full_low = $&low"

.endc

.end
