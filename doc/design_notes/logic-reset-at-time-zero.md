# Logic outputs unknown while RST_N is low from time zero

## 1 Failure

In the first d_cosim run of cdc_ctrl, RST_N was held low from time zero and released at 3.2 us. Icarus reported every output of the sequencer as unknown until the first falling edge of CLK at 1 us, and the dac_bridge drove INT_RST low during that time although reset was asserted.

## 2 Cause

The flops are reset by `negedge rst_n`. An input that is already 0 when Icarus starts gives no edge, so the reset branch is not entered until the next falling clock edge.

## 3 Fix

Every output is also gated by the raw rst_n (INT_RST is forced high, all other outputs low), so the outputs are known as soon as RST_N is low. The flops still release synchronously through the two-flop synchroniser, and they stay in reset for two falling edges after RST_N rises, so the gating cannot glitch an output.

## 4 Remaining limitation

d_cosim holds all outputs at 0 during the DC operating point and applies the first Icarus values 0.1 to 0.2 ns into the transient (ngspice warns "output scheduled with impossible delay (0)"). INT_RST is therefore low in the operating point of a deck that uses cdc_logic, and the integrator is released from reset only at that first step.
