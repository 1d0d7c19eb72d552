* =============================================================================
* converter.sp    Converter and control logic
* =============================================================================

.include ../cdc_ctrl_cosim.sp
.include ../../circuit/sample_hold.sp
.include ../../circuit/cdc_top.sp
.include dut.sp
