# =============================================================================
# flow_sta.tcl    Timing of the routed cdc_ctrl at one corner
# =============================================================================

read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design  $env(FLOW_DESIGN)
read_spef    $env(FLOW_SPEF)

set ::clock_tree_built 1
source $env(FLOW_SDC)

# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------

# The tree builder's dummy loads drive no net, so an unannotated driver
# counts only where it has a net.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]

set unannotated 0
foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        incr unannotated
    } elseif {[$pin net] ne "NULL"} {
        incr unannotated
    }
}

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

set clean [check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]

sta::redirect_file_begin $env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set figures [open $env(FLOW_FIGURES) w]
puts $figures "setup_slack_ns = [worst_slack -max]"
puts $figures "hold_slack_ns = [worst_slack -min]"
puts $figures "unannotated_drivers = $unannotated"
puts $figures "setup_check_faults = [expr {$clean ? 0 : 1}]"
puts $figures "electrical_violations = $electrical"
close $figures
