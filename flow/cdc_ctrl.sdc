# =============================================================================
# cdc_ctrl.sdc    Timing constraints of the conversion sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# The 2 MHz stretch clock. Every port budget below is in absolute time, not
# a share of the period, so the 1 MHz clock is covered by the same run.
create_clock -name CLK -period 500 -waveform {0 250} [get_ports clk]

# Setup takes the period jitter of the outside clock source. Hold takes a
# small margin for skew beyond the derate, as jitter does not move one edge
# against itself.
set_clock_uncertainty -setup 2.0 [get_clocks CLK]
set_clock_uncertainty -hold  0.1 [get_clocks CLK]

# The testbenches drive CLK through 50 ohm with 2 ns edges.
set_input_transition 2.0 [get_ports clk]

# Port budgets count from CLK at the pin, where the analog clock generator
# takes it as well, so the latency of the tree counts against them.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set inputs    [get_ports {rst_n start mode64 lin dec}]
set to_analog [get_ports {int_rst cr_en ch_en lin_en}]
set to_host   [get_ports {count[*] done ovr}]

set_input_transition 2.0 $inputs

# Shifter input and the wire into the analog core
set_load 0.020 $to_analog

# Wire to the bond pads of the microcontroller die
set_load 0.050 $to_host

# -----------------------------------------------------------------------------
# Enables to the analog core
# -----------------------------------------------------------------------------

# INT_RST, CR_EN, CH_EN and LIN_EN change as CLK falls and pass the up shifters to
# latches that are transparent in phi2 and close as CLK rises. 20 ns is left
# for the shifter and the latch set-up (the shifter alone took 1.6 ns at
# ss_cold in levelshift_tb). The latch opens again only as CLK falls.
set analog_output_ns 20.0
set_output_delay -clock CLK -max $analog_output_ns $to_analog
set_output_delay -clock CLK -min 0.0               $to_analog

# -----------------------------------------------------------------------------
# Comparator decision
# -----------------------------------------------------------------------------

# DEC is strobed as CLK falls and read on the next rising edge. The budget
# is 10 ns for the clock generator, 50 ns for the decision and 20 ns for the
# down shifter. DEC keeps its value until the next falling edge.
set_input_delay -clock CLK -clock_fall -max 80.0 [get_ports dec]
set_input_delay -clock CLK -clock_fall -min  0.0 [get_ports dec]

# -----------------------------------------------------------------------------
# Microcontroller
# -----------------------------------------------------------------------------

# The microcontroller changes START, MODE64 and LIN within 150 ns after CLK
# rises (its output delay, pads and bond wires), so they are stable for the
# falling edge that samples them.
set_input_delay -clock CLK -max 150.0 [get_ports {start mode64 lin}]
set_input_delay -clock CLK -min   0.0 [get_ports {start mode64 lin}]

# COUNT, DONE and OVR change as CLK falls and are read on the rising edge,
# with 150 ns for pads, bond wires and the microcontroller's set-up.
set host_output_ns 150.0
set_output_delay -clock CLK -max $host_output_ns $to_host
set_output_delay -clock CLK -min 0.0             $to_host

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------

# RST_N asserts asynchronously and is released through the two-stage
# synchroniser, so it has no clocked check. Its delay to the synchroniser
# and to the outputs that it gates is bounded to 20 ns instead. A max delay
# to an output port counts the port's output delay against it, so that
# delay is added back.
set reset_ns 20.0
set_max_delay $reset_ns                              -from [get_ports rst_n] -to [all_registers]
set_max_delay [expr {$reset_ns + $analog_output_ns}] -from [get_ports rst_n] -to $to_analog
set_max_delay [expr {$reset_ns + $host_output_ns}]   -from [get_ports rst_n] -to $to_host
set_false_path -hold -from [get_ports rst_n]
