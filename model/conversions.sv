// =============================================================================
// conversions.sv    Model conversions driven by the control logic
// =============================================================================

`timescale 1ns / 1ps

module conversions;

    parameter int POINTS = 7;

    // -------------------------------------------------------------------------
    // Control logic and model
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mode64 = 1'b1;
    logic       dec, done, ovr, int_rst, cr_en, ch_en;
    logic [9:0] count;
    logic [5:0] trim = 6'd0;

    real x = 0.0, vref, ch_over_cf, cc, ctrim, cr, ch, ci, ct, leak, vos_cmp;
    real q_inj = 0.0, vos2 = 0.0, v;
    real x_point [POINTS];
    real e_a1    [POINTS];
    real q_res   [POINTS];

    cdc_ctrl logic_core (
        .clk(clk), .rst_n(rst_n), .start(start), .mode64(mode64), .lin(1'b0), .dec(dec),
        .count(count), .done(done), .ovr(ovr),
        .int_rst(int_rst), .cr_en(cr_en), .ch_en(ch_en), .lin_en()
    );

    cdc_model #(.POINTS(POINTS)) analog (
        .clk(clk), .int_rst(int_rst), .cr_en(cr_en), .ch_en(ch_en), .lin_en(1'b0), .trim(trim), .trima(6'd0), .dec(dec),
        .a_ch(0.0), .calpha(0.0), .ctrima(0.0), .q_d(0.0),
        .x(x), .vref(vref), .ch_over_cf(ch_over_cf),
        .x_point(x_point), .e_a1(e_a1), .q_res(q_res),
        .cc(cc), .ctrim(ctrim), .cr(cr), .ch(ch), .ci(ci), .ct(ct),
        .q_inj(q_inj), .vos2(vos2), .leak(leak), .vos_cmp(vos_cmp), .v(v)
    );

    // 1 MHz, high is phi1
    always #500 clk = ~clk;

    // -------------------------------------------------------------------------
    // State at each integration start
    // -------------------------------------------------------------------------

    // Taken on the rising edge, before the model integrates, so when DONE
    // rises these hold the state after integration N and its decision d[N].
    real  v_strobed;
    logic d_strobed;

    always @(posedge clk) begin
        v_strobed <= v;
        d_strobed <= dec;
    end

    // -------------------------------------------------------------------------
    // Job file
    // -------------------------------------------------------------------------

    integer jobs, results;
    string  jobs_name, results_name;

    task automatic read_real(output real value);
        if ($fscanf(jobs, "%f", value) != 1) begin
            $display("error: %s ends early or holds a word that is not a number", jobs_name);
            $fatal(1);
        end
    endtask

    task automatic read_int(output integer value);
        if ($fscanf(jobs, "%d", value) != 1) begin
            $display("error: %s ends early or holds a word that is not a whole number", jobs_name);
            $fatal(1);
        end
    endtask

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------

    integer total, cycles, code, waited;

    initial begin
        if (!$value$plusargs("jobs=%s", jobs_name) || !$value$plusargs("results=%s", results_name)) begin
            $display("error: +jobs=FILE and +results=FILE are needed");
            $fatal(1);
        end
        jobs = $fopen(jobs_name, "r");
        if (jobs == 0) begin
            $display("error: cannot open %s", jobs_name);
            $fatal(1);
        end
        results = $fopen(results_name, "w");
        if (results == 0) begin
            $display("error: cannot write %s", results_name);
            $fatal(1);
        end

        // parameters and the A1 table
        read_real(vref);
        read_real(ch_over_cf);
        read_real(cc);
        read_real(ctrim);
        read_real(cr);
        read_real(ch);
        read_real(ci);
        read_real(ct);
        read_real(leak);
        read_real(vos_cmp);
        for (int i = 0; i < POINTS; i++) begin
            read_real(x_point[i]);
            read_real(e_a1[i]);
            read_real(q_res[i]);
        end
        read_int(total);

        // reset, then wait out the logic's reset synchroniser
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        for (int n = 0; n < total; n++) begin
            read_real(x);
            read_int(cycles);
            read_int(code);
            read_real(q_inj);
            read_real(vos2);
            if ((cycles != 64 && cycles != 1024) || code < 0 || code > 63) begin
                $display("error: conversion %0d asks for %0d cycles and trim code %0d", n + 1, cycles, code);
                $fatal(1);
            end
            mode64 = cycles == 64;
            trim   = code;

            // START is sampled on the falling edge
            start = 1'b1;
            @(negedge clk);
            #1 start = 1'b0;

            // DONE rises on the falling edge that ends integration N + 1
            waited = 0;
            while (!done) begin
                @(negedge clk);
                #1 waited++;
                if (waited > cycles + 4) begin
                    $display("error: conversion %0d gave no DONE within %0d cycles", n + 1, waited);
                    $fatal(1);
                end
            end

            $fdisplay(results, "%0d %0d %0d %.15e", count, ovr, d_strobed, v_strobed);
        end

        $fclose(results);
        $finish;
    end

endmodule
