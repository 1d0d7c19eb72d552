* =============================================================================
* setup.sp    Sources, sensor values and trim code of the converter benches
* =============================================================================

.param fclk   = 1e6
.param lin    = 0
.param tclk   = {1/fclk}

.include values.sp

* =============================================================================
* Supplies, reference, clock and pins (START comes from each bench)
* =============================================================================

* supplies ramp up from zero, as at power-on, with board decoupling
.param tramp  = 1u
.param trst   = {max(4.2*tclk, 5u)}
* A conversion starts 3 us after the reset at either clock, 8 us after
* power-up, once the gate rail has settled.
.param first  = {ceil(trst/tclk - 1e-6) + ceil(3u/tclk - 1e-6)}

* KLU takes a quarter off each Newton iteration of the converter against the
* default solver, at the same time points.
.options klu

VDDA    vdda_s  0       PWL(0 0 {tramp} {vdd})
RDDA    vdda_s  vdda    0.5
CDDA    vdda    0       1n
VDDD    vddd_s  0       PWL(0 0 {tramp} {vddd})
RDDD    vddd_s  vddd    0.5
CDDD    vddd    0       1n
VREF    vref_s  0       PWL(0 0 {tramp} 1.0)
RREF    vref_s  vref    100

* The clock gives one cycle once the supplies are up, which clears the
* logic's flops while RST_N is low, and then rests low until three cycles
* before the conversion. Each clock edge costs about 300 time points, and the
* bias and gate rail settle without it. Edges during the ramp stopped the
* 2 MHz runs with a timestep too small.
.param twake  = {tclk/2 + ceil(tramp/tclk)*tclk}
VCLKW   clk_s   clk_r   PWL(0 0 {twake} 0 {twake+2n} {vddd} {twake+tclk/2} {vddd} {twake+tclk/2+2n} 0)
VCLK    clk_r   0       PULSE(0 {vddd} {(first - 3.5)*tclk} 2n 2n {tclk/2-2n} {tclk})
RCLK    clk_s   clk     50

VRST    rst_s   0       PWL(0 0 {trst} 0 {trst+2n} {vddd})
RRST    rst_s   rst_n   50
VMODE   mode_s  0       {vddd}
RMODE   mode_s  mode64  50
VLIN    lin_s   0       {vddd*lin}
RLIN    lin_s   lin     50

VT0     t0_s    0       {vddd*bit0}
RT0     t0_s    trim0   50
VT1     t1_s    0       {vddd*bit1}
RT1     t1_s    trim1   50
VT2     t2_s    0       {vddd*bit2}
RT2     t2_s    trim2   50
VT3     t3_s    0       {vddd*bit3}
RT3     t3_s    trim3   50
VT4     t4_s    0       {vddd*bit4}
RT4     t4_s    trim4   50
VT5     t5_s    0       {vddd*bit5}
RT5     t5_s    trim5   50

VA0     a0_s    0       {vddd*abit0}
RA0     a0_s    trima0  50
VA1     a1_s    0       {vddd*abit1}
RA1     a1_s    trima1  50
VA2     a2_s    0       {vddd*abit2}
RA2     a2_s    trima2  50
VA3     a3_s    0       {vddd*abit3}
RA3     a3_s    trima3  50
VA4     a4_s    0       {vddd*abit4}
RA4     a4_s    trima4  50
VA5     a5_s    0       {vddd*abit5}
RA5     a5_s    trima5  50
