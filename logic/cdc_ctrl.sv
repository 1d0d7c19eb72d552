// =============================================================================
// cdc_ctrl.sv    Conversion sequencer and decision counter
// =============================================================================

`timescale 1ns / 1ps

module cdc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode64,
    input  logic       lin,
    input  logic       dec,
    output logic [9:0] count,
    output logic       done,
    output logic       ovr,
    output logic       int_rst,
    output logic       cr_en,
    output logic       ch_en,
    output logic       lin_en
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Decision capture
    // -------------------------------------------------------------------------

    // The comparator decides as CLK falls and holds its result, so the
    // decision is taken half a cycle later on the rising edge.
    logic decision;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decision <= 1'b0;
        else          decision <= dec;

    // -------------------------------------------------------------------------
    // Sequencer and counter
    // -------------------------------------------------------------------------

    logic        int_rst_q, ch_en_q, cr_en_q, done_q, ovr_q;
    logic [9:0]  count_q;
    logic        mode_short;
    logic        mode_lin;
    logic [9:0]  cycle;
    logic [9:0]  ones;
    logic        zero_seen;
    logic [10:0] ones_next;
    logic        last_cycle;

    assign ones_next  = {1'b0, ones} + {10'd0, decision};
    assign last_cycle = (cycle[5:0] == 6'h3f) && (mode_short || cycle[9:6] == 4'hf);

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            int_rst_q  <= 1'b1;
            ch_en_q    <= 1'b0;
            cr_en_q    <= 1'b0;
            done_q     <= 1'b0;
            ovr_q      <= 1'b0;
            count_q    <= 10'd0;
            mode_short <= 1'b0;
            mode_lin   <= 1'b0;
            cycle      <= 10'd0;
            ones       <= 10'd0;
            zero_seen  <= 1'b0;
        end else if (int_rst_q) begin
            // idle
            if (start) begin
                int_rst_q  <= 1'b0;
                ch_en_q    <= 1'b1;
                done_q     <= 1'b0;
                mode_short <= mode64;
                mode_lin   <= lin;
                cycle      <= 10'd0;
                ones       <= 10'd0;
                zero_seen  <= 1'b0;
            end
        end else if (ch_en_q) begin
            // first cycle, decision masked
            ch_en_q <= 1'b0;
            cr_en_q <= 1'b1;
        end else begin
            // counted cycles
            cycle     <= cycle + 10'd1;
            ones      <= ones_next[9:0];
            zero_seen <= zero_seen | ~decision;

            if (last_cycle) begin
                cr_en_q   <= 1'b0;
                int_rst_q <= 1'b1;
                done_q    <= 1'b1;
                ovr_q     <= ~(zero_seen | ~decision);
                count_q   <= ones_next[10] ? 10'h3ff : ones_next[9:0];
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The outputs are gated by rst_n as well as reset through the flops. A
    // reset that is already low at time zero gives the flops no edge, and the
    // gating keeps every output known until the first falling clock edge.
    assign int_rst = int_rst_q | ~rst_n;
    assign ch_en   = ch_en_q   & rst_n;
    assign cr_en   = cr_en_q   & ~mode_lin & rst_n;
    assign lin_en  = cr_en_q   &  mode_lin & rst_n;
    assign done    = done_q    & rst_n;
    assign ovr     = ovr_q     & rst_n;
    assign count   = count_q   & {10{rst_n}};

endmodule
