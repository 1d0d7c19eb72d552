* =============================================================================
* cdc_ctrl_cosim.sp    Control logic in d_cosim behind standard cells
* =============================================================================

.subckt cdc_logic CLK RST_N START MODE64 LIN DEC
+ COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVR INT_RST CR_EN CH_EN LIN_EN VDDD VSS

* -----------------------------------------------------------------------------
* Input cells
* -----------------------------------------------------------------------------

* RST_N, START, MODE64 and LIN come from the host and load nothing inside the
* IP, so the bridge reads those pins directly. Only CLK and DEC, which are
* shared with the analog core, pass a real input cell. This keeps 16 idle
* transistors out of every converter bench.
Xin_clk    clk_cell    CLK    VDDD VSS sg13g2_buf_1
Xin_dec    dec_cell    DEC    VDDD VSS sg13g2_buf_1

* -----------------------------------------------------------------------------
* Analog to digital
* -----------------------------------------------------------------------------

Ain_bridge [clk_cell RST_N START MODE64 LIN dec_cell]
+ [clk_d rst_n_d start_d mode64_d lin_d dec_d] cosim_in
.model cosim_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

* Icarus orders each vector as the module declares its ports, and a bus
* goes most significant bit first.
Alogic [clk_d rst_n_d start_d mode64_d lin_d dec_d]
+ [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d ovr_d int_rst_d cr_en_d ch_en_d lin_en_d] cdc_ctrl_vvp
.model cdc_ctrl_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/cdc_ctrl.vvp"]

* -----------------------------------------------------------------------------
* Digital to analog
* -----------------------------------------------------------------------------

* COUNT, DONE and OVR leave the IP for the host and load nothing inside it,
* so the bridge drives those pins directly and only the four controls of the
* analog core pass through output cells. This keeps 48 idle transistors out
* of every converter bench.
Aout_bridge
+ [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d ovr_d int_rst_d cr_en_d ch_en_d lin_en_d]
+ [COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVR int_rst_a cr_en_a ch_en_a lin_en_a] cosim_out
.model cosim_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* -----------------------------------------------------------------------------
* Output cells
* -----------------------------------------------------------------------------

Xout_int_rst INT_RST int_rst_a VDDD VSS sg13g2_buf_1
Xout_cr_en   CR_EN   cr_en_a   VDDD VSS sg13g2_buf_1
Xout_ch_en   CH_EN   ch_en_a   VDDD VSS sg13g2_buf_1
Xout_lin_en  LIN_EN  lin_en_a  VDDD VSS sg13g2_buf_1

.ends cdc_logic
