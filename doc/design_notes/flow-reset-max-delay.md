# Flow: reset bound to the outputs read as 133 ns of negative slack

## 1 Failure

The first routed cdc_ctrl reported a worst setup slack of −133 ns at the slow
corner, on the path from RST_N to COUNT[7], and timing repair had added 115
buffers to a design of 40 flip-flops.

## 2 Cause

The SDC bounded RST_N with a single `set_max_delay 20 -from rst_n`. The
outputs that RST_N gates also carry the output delay of the microcontroller
(150 ns), and OpenSTA subtracts an output port's external delay from a max
delay that ends there, so the path was required in 20 − 150 ns.

## 3 Fix

The bound is written three times: 20 ns to the registers, and 20 ns plus the
output delay of each port group to the outputs. The output delays are Tcl
variables in the SDC, so each number stands once. The worst setup slack is
now 16.4 ns, on the same path, and timing repair adds no setup buffers.
