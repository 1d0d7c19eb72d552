* =============================================================================
* dut.sp    Converter and control logic instances
* =============================================================================

XDUT    vdda vddd 0 vref exc sns clk trim5 trim4 trim3 trim2 trim1 trim0
+       trima5 trima4 trima3 trima2 trima1 trima0 int_rst cr_en ch_en lin_en dec cdc_top
XLOGIC  clk rst_n start mode64 lin dec count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+       done ovr int_rst cr_en ch_en lin_en vddd 0 cdc_logic
