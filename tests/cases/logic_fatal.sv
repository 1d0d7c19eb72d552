// =============================================================================
// logic_fatal.sv    Bench that stops with a fatal error
// =============================================================================

module logic_tb;

    initial begin
        $display("PASS reset_values: a check before the stop");
        $fatal(1, "stopped");
    end

endmodule
