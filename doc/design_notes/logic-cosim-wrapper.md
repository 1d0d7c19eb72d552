# Control logic in d_cosim

## 1 Design

The subcircuit cdc_logic (bench/cdc_ctrl_cosim.sp) runs the compiled cdc_ctrl in Icarus through the d_cosim code model. Its pins are CLK, RST_N, START, MODE64, LIN, DEC, COUNT9 to COUNT0, DONE, OVR, INT_RST, CR_EN, CH_EN, LIN_EN, VDDD and VSS, in that order. CLK and DEC, which the analog core shares, each pass a real sg13g2_buf_1 on VDDD and VSS into an adc_bridge. RST_N, START, MODE64 and LIN come from the host and load nothing inside the IP, so the adc_bridge reads those pins directly, which keeps 16 idle transistors out of every converter bench. The d_cosim outputs pass a dac_bridge. INT_RST, CR_EN, CH_EN and LIN_EN, which drive the analog core, go through an output cell each. COUNT, DONE and OVR leave the block for the host and load nothing inside it, so the bridge drives those pins directly. The logic is built by `make logic`, which runs `iverilog -g2012 -o build/logic/cdc_ctrl.vvp logic/cdc_ctrl.sv`.

Icarus orders the d_cosim vectors as the module declares its ports, and a bus is placed most significant bit first. This was checked in a plain ngspice run by decoding a known count of 21 (0000010101).

The vector positions are listed below.

| Vector | Position | Port |
|---|---|---|
| input | 0 to 5 | clk, rst_n, start, mode64, lin, dec |
| output | 0 to 9 | count[9] to count[0] |
| output | 10 to 15 | done, ovr, int_rst, cr_en, ch_en, lin_en |

The bridges use the following settings.

| Bridge | Setting |
|---|---|
| adc_bridge | threshold vddd/2, rise and fall delay 100 ps |
| d_cosim | output delay 100 ps |
| dac_bridge | levels 0 and vddd, unknown at vddd/2, rise and fall 100 ps |

## 2 Sequence

Outputs change on the falling edge of CLK and DEC is sampled on the rising edge. MODE64 and LIN are captured at the falling edge that accepts START (F0). CH_EN is high from F0 to F1 and CR_EN from F1 to F(N+1). In a LIN conversion LIN_EN is high from F1 to F(N+1) in place of CR_EN, which stays low. The decisions taken at R2 to R(N+1) are counted. At F(N+1) INT_RST rises, DONE rises, COUNT is loaded with the number of ones (1023 for 1024 ones) and OVR is set when every counted decision was 1. START is ignored during a conversion. A START that is still high on the falling edge after DONE starts the next conversion there.

## 3 Results of cosim_tb

The testbench drives a 1 MHz CLK through 50 ohm with 2 ns edges, MODE64 = 1, LIN = 0 from a source, and a DEC that is 1 on the rising edges at 0.5 + 3k us. The counted edges run from 7.5 to 70.5 us, and the ones among them fall at 9.5, 12.5 and so on up to 69.5 us, which is 21 decisions. START is pulsed across the edge at 6 us and held high again from 40.7 to 72.5 us.

The figures below were printed by `make logic && signoff sim signoff/cdc.toml cosim_tb --corner CORNER -j 1` at commit 541114c, one corner after the other.

| Figure | Expected | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| count | 21 | 21 | 21 | 21 |
| done | 1 | 1 | 1 | 1 |
| ovr | 0 | 0 | 0 | 0 |
| start_us (CH_EN rises) | 6.0 | 6.0016 | 6.0018 | 6.0015 |
| first_us (CR_EN rises) | 7.0 | 7.0016 | 7.0018 | 7.0015 |
| done_us | 71.0 | 71.001 | 71.002 | 71.001 |
| restart_us (held START) | 72.0 | 72.002 | 72.002 | 72.001 |

The runs took 18.1 s (tt), 17.4 s (ss_cold) and 22.3 s (ff_cold) of CPU in all. LIN is held low in this testbench, so LIN_EN and its output cell are present but not exercised. A LIN conversion through the wrapper is run by the converter benches (count64_lin and `make lin-counts`), which were not run for this note.
