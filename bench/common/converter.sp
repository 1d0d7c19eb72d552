* =============================================================================
* converter.sp    Converter, control logic and output loads
* =============================================================================

.include ../cdc_ctrl_cosim.sp
.include ../../circuit/sample_hold.sp
.include ../../circuit/cdc_top.sp

XDUT    vdda vddd 0 vref exc sns clk trim5 trim4 trim3 trim2 trim1 trim0 int_rst cr_en ch_en dec cdc_top
XLOGIC  clk rst_n start mode64 dec count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+       done ovr int_rst cr_en ch_en vddd 0 cdc_logic

* outputs each load a standard-cell input
XLD     done_b  done    vddd    0       sg13g2_buf_1
XLO     ovr_b   ovr     vddd    0       sg13g2_buf_1
XL0     c0_b    count0  vddd    0       sg13g2_buf_1
XL1     c1_b    count1  vddd    0       sg13g2_buf_1
XL2     c2_b    count2  vddd    0       sg13g2_buf_1
XL3     c3_b    count3  vddd    0       sg13g2_buf_1
XL4     c4_b    count4  vddd    0       sg13g2_buf_1
XL5     c5_b    count5  vddd    0       sg13g2_buf_1
XL6     c6_b    count6  vddd    0       sg13g2_buf_1
XL7     c7_b    count7  vddd    0       sg13g2_buf_1
XL8     c8_b    count8  vddd    0       sg13g2_buf_1
XL9     c9_b    count9  vddd    0       sg13g2_buf_1
