* =============================================================================
* setup.sp    Sources, sensor values and trim code of the converter benches
* =============================================================================

.param fclk   = 1e6
.param tclk   = {1/fclk}

* sensor C(x) = C0 (1 - alpha x) / (1 - x)
.param c0     = 2p
.param alpha  = 0.64
.func  csense(x) {c0*(1 - alpha*x)/(1 - x)}
.param cs1    = {c0}
.param cs2    = {c0*(1-alpha*0.5)/(1-0.5)}
.param cs3    = {c0*(1-alpha*0.75)/(1-0.75)}

* array units from the kit's area and perimeter terms at this corner, plus
* the capacitance that the drawn array adds between the plates of each unit
* (extracted integrator: 2.0 fF a Cr unit, 2.5 fF a Cc unit, 1.9 fF a Ci unit,
* 0.6 fF a trim unit)
.param ckit   = {cap_carea*16.24*16.24 + 40e-18*4*16.24}
.param cunit  = {ckit + 2.0f}
.param ccunit = {ckit + 2.5f}
.param ciunit = {ckit + 1.9f}
.param ctrim  = {cap_carea*2.53*2.53 + 40e-18*4*2.53 + 0.6f}
.param cref   = {6*cunit}
.param cint   = {24*ciunit}

* trim code that leaves 12 fF of zero residue
.param code   = {max(0, min(63, floor((c0 - 12f - 4*ccunit)/ctrim + 0.5)))}
.param ccomp  = {4*ccunit + code*ctrim}
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}
.param bit4   = {floor(code/16) - 2*floor(code/32)}
.param bit5   = {floor(code/32) - 2*floor(code/64)}

* =============================================================================
* Supplies, reference, clock and pins (START comes from each bench)
* =============================================================================

* supplies ramp up from zero, as at power-on, with board decoupling
.param tramp  = 1u
.param trst   = {max(4.2*tclk, 5u)}
.param first  = {ceil(trst/tclk) + 3}

VDDA    vdda_s  0       PWL(0 0 {tramp} {vdd})
RDDA    vdda_s  vdda    0.5
CDDA    vdda    0       1n
VDDD    vddd_s  0       PWL(0 0 {tramp} {vddd})
RDDD    vddd_s  vddd    0.5
CDDD    vddd    0       1n
VREF    vref_s  0       PWL(0 0 {tramp} 1.0)
RREF    vref_s  vref    100

* The clock starts once the supplies are up, on the same phase as before. Its
* edges during the ramp stopped the 2 MHz runs with a timestep too small.
VCLK    clk_s   0       PULSE(0 {vddd} {tclk/2 + ceil(tramp/tclk)*tclk} 2n 2n {tclk/2-2n} {tclk})
RCLK    clk_s   clk     50

VRST    rst_s   0       PWL(0 0 {trst} 0 {trst+2n} {vddd})
RRST    rst_s   rst_n   50
VMODE   mode_s  0       {vddd}
RMODE   mode_s  mode64  50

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
