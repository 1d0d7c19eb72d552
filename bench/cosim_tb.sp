cosim_tb: control logic in d_cosim, 64-cycle conversion and held START

* =============================================================================
* cosim_tb.sp    Control logic through d_cosim at the cell pins
* =============================================================================

.include $ROOT/bench/cdc_ctrl_cosim.sp

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

Vddd VDDD 0 {vddd}

* -----------------------------------------------------------------------------
* Stimulus, each through 50 ohm with 2 ns edges
* -----------------------------------------------------------------------------

* CLK falls on every whole microsecond. RST_N is released at 2.3 us, so the
* logic leaves reset on the falling edge at 4 us. START is pulsed across the
* edge at 6 us (F0), raised again mid-conversion and held across DONE, which
* must restart the logic on the falling edge at 72 us and nowhere before.
Vclk    clk_src    0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
Vrst_n  rst_n_src  0 pwl(0 0 2.3u 0 2.302u {vddd})
Vstart  start_src  0 pwl(0 0 5.7u 0 5.702u {vddd} 6.3u {vddd} 6.302u 0
+                        40.7u 0 40.702u {vddd} 72.5u {vddd} 72.502u 0)
Vmode64 mode64_src 0 {vddd}

* DEC changes 100 ns after each falling edge, as the comparator would, and is
* 1 for the rising edges at 0.5 us + 3k us only.
Vdec    dec_src    0 pulse(0 {vddd} 0.1u 2n 2n 998n 3u)

Rclk    clk_src    CLK    50
Rrst_n  rst_n_src  RST_N  50
Rstart  start_src  START  50
Rmode64 mode64_src MODE64 50
Vlin    lin        0 0
Rdec    dec_src    DEC    50

* -----------------------------------------------------------------------------
* Logic and its loads
* -----------------------------------------------------------------------------

Xlogic CLK RST_N START MODE64 lin DEC
+ COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVR INT_RST CR_EN CH_EN LIN_EN VDDD 0 cdc_logic

Xload_count9  load_count9  COUNT9  VDDD 0 sg13g2_buf_1
Xload_count8  load_count8  COUNT8  VDDD 0 sg13g2_buf_1
Xload_count7  load_count7  COUNT7  VDDD 0 sg13g2_buf_1
Xload_count6  load_count6  COUNT6  VDDD 0 sg13g2_buf_1
Xload_count5  load_count5  COUNT5  VDDD 0 sg13g2_buf_1
Xload_count4  load_count4  COUNT4  VDDD 0 sg13g2_buf_1
Xload_count3  load_count3  COUNT3  VDDD 0 sg13g2_buf_1
Xload_count2  load_count2  COUNT2  VDDD 0 sg13g2_buf_1
Xload_count1  load_count1  COUNT1  VDDD 0 sg13g2_buf_1
Xload_count0  load_count0  COUNT0  VDDD 0 sg13g2_buf_1
Xload_done    load_done    DONE    VDDD 0 sg13g2_buf_1
Xload_ovr     load_ovr     OVR     VDDD 0 sg13g2_buf_1
Xload_int_rst load_int_rst INT_RST VDDD 0 sg13g2_buf_1
Xload_cr_en   load_cr_en   CR_EN   VDDD 0 sg13g2_buf_1
Xload_ch_en   load_ch_en   CH_EN   VDDD 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------

.control
save CLK START DEC DONE OVR INT_RST CR_EN CH_EN VDDD
+ COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
tran 20n 74u 0 200n

meas tran level find v(VDDD) at=71.5u
let half = level / 2

* result read between DONE (71 us) and the restart (72 us)
meas tran bit9  find v(COUNT9) at=71.5u
meas tran bit8  find v(COUNT8) at=71.5u
meas tran bit7  find v(COUNT7) at=71.5u
meas tran bit6  find v(COUNT6) at=71.5u
meas tran bit5  find v(COUNT5) at=71.5u
meas tran bit4  find v(COUNT4) at=71.5u
meas tran bit3  find v(COUNT3) at=71.5u
meas tran bit2  find v(COUNT2) at=71.5u
meas tran bit1  find v(COUNT1) at=71.5u
meas tran bit0  find v(COUNT0) at=71.5u
meas tran done_level find v(DONE) at=71.5u
meas tran ovr_level  find v(OVR)  at=71.5u

* sequence edges
meas tran start_at   when v(CH_EN)=$&half   rise=1
meas tran first_at   when v(CR_EN)=$&half   rise=1
meas tran done_at    when v(DONE)=$&half    rise=1
meas tran reset_at   when v(INT_RST)=$&half rise=1 from=7u
meas tran restart_at when v(CH_EN)=$&half   rise=2

let count = 512 * (bit9 gt half) + 256 * (bit8 gt half) + 128 * (bit7 gt half)
+         + 64 * (bit6 gt half) + 32 * (bit5 gt half) + 16 * (bit4 gt half)
+         + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let done = done_level gt half
let ovr  = ovr_level gt half
let start_us   = start_at * 1e6
let first_us   = first_at * 1e6
let done_us    = done_at * 1e6
let reset_us   = reset_at * 1e6
let restart_us = restart_at * 1e6

echo "count = $&count"
echo "done = $&done"
echo "ovr = $&ovr"
echo "start_us = $&start_us"
echo "first_us = $&first_us"
echo "done_us = $&done_us"
echo "reset_us = $&reset_us"
echo "restart_us = $&restart_us"
.endc

.end
