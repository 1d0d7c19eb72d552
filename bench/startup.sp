Bias start-up on fast and slow supply ramps
* =============================================================================
* startup.sp    Bias start-up after a 10 us and a 10 ms supply ramp
* =============================================================================

.param fast_ramp = 10u
.param slow_ramp = 10m

* -----------------------------------------------------------------------------
* Consumers' input diodes
* -----------------------------------------------------------------------------

* IB_SH is read through a 0 V source between its diode and the pin
.subckt startup_load VDDA SH INT CMP GR SHDIODE
XSH  SHDIODE SHDIODE VDDA VDDA sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XINT INT INT VDDA VDDA sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCMP CMP CMP VDDA VDDA sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XGR  GR GR VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends startup_load

* -----------------------------------------------------------------------------
* Fast ramp
* -----------------------------------------------------------------------------

Vddf  vddf 0 pwl(0 0 {fast_ramp} {vdd})
Xbf   vddf 0 shf intf cmpf grf bias
XLf   vddf shf intf cmpf grf dsf startup_load
Vshf  dsf shf 0

* -----------------------------------------------------------------------------
* Slow ramp
* -----------------------------------------------------------------------------

Vdds  vdds 0 pwl(0 0 {slow_ramp} {vdd})
Xbs   vdds 0 shs ints cmps grs bias
XLs   vdds shs ints cmps grs dss startup_load
Vshs  dss shs 0

* -----------------------------------------------------------------------------
* Running copy, steady supply
* -----------------------------------------------------------------------------

Vddr  vddr 0 {vdd}
Xbr   vddr 0 shr intr cmpr grr bias
XLr   vddr shr intr cmpr grr dsr startup_load
Vshr  dsr shr 0
.nodeset v(xbr.p)={vdd-0.85} v(xbr.n1)=0.7 v(xbr.vcn)=1.8 v(xbr.n3)=0.8 v(xbr.su)=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Fast ramp, 30 us after the supply settles
tran 5n 40u
wrdata startup_fast.dat v(vddf) i(vshf) i(vshr)
let fast_ua    = i(vshf) * 1e6
let running_ua = i(vshr) * 1e6
meas tran ib_fast_final_ua find fast_ua at=40u
meas tran ib_running_ua find running_ua at=40u

* Slow ramp, 100 us after the supply settles
tran 1u 10.1m
wrdata startup_slow.dat v(vdds) i(vshs) i(vshr)
let slow_ua = i(vshs) * 1e6
meas tran ib_slow_final_ua find slow_ua at=10.1m
.endc

.end
