// =============================================================================
// logic_tb.sv    Self-checking bench of the control logic
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    parameter int POINTS = 7;

    // -------------------------------------------------------------------------
    // Control logic and model
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mode64 = 1'b1;
    logic       lin = 1'b0;
    logic       dec, done, ovr, int_rst, cr_en, ch_en, lin_en;
    logic [9:0] count;
    logic [5:0] trim = 6'd39;
    logic [5:0] trima = 6'd27;

    // nominal analog path
    real x          = 0.0;
    real vref       = 1.0;
    real ch_over_cf = 1.0;
    real cc         = 1.6e-12;
    real ctrim      = 10e-15;
    real cr         = 2.4e-12;
    real ch         = 1.2e-12;
    real ci         = 9.6e-12;
    real ct         = 10.6e-12;
    real leak       = 0.0;
    real vos_cmp    = 0.0;
    real q_inj      = 0.0;
    real vos2       = 0.0;
    real v;

    // LIN reference, CHa/CH = 2/12 and Calpha near alpha C0 / g
    real a_ch       = 2.0 / 12.0;
    real calpha     = 0.8e-12;
    real ctrima     = 10e-15;
    real q_d        = 0.0;

    real x_point [POINTS];
    real e_a1    [POINTS];
    real q_res   [POINTS];

    // Icarus does not pass a declaration's initial values through an array
    // port, so the A1 table is written element by element at time zero.
    initial
        for (int i = 0; i < POINTS; i++) begin
            x_point[i] = i < 4 ? 0.2 * i : 0.6 + 0.05 * (i - 3);
            e_a1[i]    = 0.0;
            q_res[i]   = 0.0;
        end

    cdc_ctrl logic_core (
        .clk(clk), .rst_n(rst_n), .start(start), .mode64(mode64), .lin(lin), .dec(dec),
        .count(count), .done(done), .ovr(ovr),
        .int_rst(int_rst), .cr_en(cr_en), .ch_en(ch_en), .lin_en(lin_en)
    );

    cdc_model #(.POINTS(POINTS)) analog (
        .clk(clk), .int_rst(int_rst), .cr_en(cr_en), .ch_en(ch_en), .lin_en(lin_en), .trim(trim), .trima(trima), .dec(dec),
        .a_ch(a_ch), .calpha(calpha), .ctrima(ctrima), .q_d(q_d),
        .x(x), .vref(vref), .ch_over_cf(ch_over_cf),
        .x_point(x_point), .e_a1(e_a1), .q_res(q_res),
        .cc(cc), .ctrim(ctrim), .cr(cr), .ch(ch), .ci(ci), .ct(ct),
        .q_inj(q_inj), .vos2(vos2), .leak(leak), .vos_cmp(vos_cmp), .v(v)
    );

    // 1 MHz with phi1 high, 250 ns a phase for the 2 MHz stretch
    realtime half_period = 500.0;

    always #(half_period) clk = ~clk;

    // Samples are taken 1 ps after a clock edge, once the logic and the model
    // have settled. Inputs change at those times or mid-phase, never on an
    // edge, to avoid races with the logic's own sampling.
    localparam realtime SETTLE = 0.001;

    // -------------------------------------------------------------------------
    // Named checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string reason);
        checks++;
        if (ok) begin
            $display("PASS %s: %s", name, reason);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, reason);
        end
    endtask

    // -------------------------------------------------------------------------
    // Decisions and enables of each conversion
    // -------------------------------------------------------------------------

    // Integration k is the k-th rising edge with INT_RST low, and d[k] is the
    // decision that the model takes on the falling edge after it. The count
    // must equal d[1] + ... + d[N], with N the length asked for with START.
    // In LIN the decision selects the LIN reference in place of Cr.
    int cycles_expected = 64;
    bit lin_expected    = 1'b0;
    int integrations    = 0;
    int decisions       = 0;
    int enable_slips    = 0;
    bit running         = 1'b0;

    always @(posedge clk) begin
        if (int_rst) begin
            running = 1'b0;
        end else begin
            if (!running) begin
                running      = 1'b1;
                integrations = 0;
                decisions    = 0;
                enable_slips = 0;
            end
            integrations++;
            if (ch_en !== (integrations == 1)
                    || (lin_expected ? lin_en : cr_en) !== (integrations > 1)
                    || (lin_expected ? cr_en : lin_en) !== 1'b0)
                enable_slips++;
        end
    end

    always @(negedge clk) begin
        #(SETTLE);
        if (running && integrations <= cycles_expected && dec === 1'b1)
            decisions++;
    end

    // -------------------------------------------------------------------------
    // Port rules at every falling edge
    // -------------------------------------------------------------------------

    // COUNT and OVR may change only where DONE rises, and DONE may fall only
    // at an edge that samples START, unless RST_N went low in between.
    int         port_slips = 0;
    string      first_port_slip = "";
    bit         reset_seen = 1'b1;
    logic [9:0] last_count;
    logic       last_ovr, last_done;

    task automatic port_slip(input string what);
        if (port_slips == 0)
            first_port_slip = $sformatf(", first %s at %0.3f us", what, $realtime / 1000.0);
        port_slips++;
    endtask

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(negedge clk) begin
        logic started;

        started = start;
        #(SETTLE);
        if (!rst_n || reset_seen) begin
            reset_seen = !rst_n;
        end else begin
            if ((count !== last_count || ovr !== last_ovr) && !(done === 1'b1 && last_done === 1'b0))
                port_slip("COUNT or OVR changed while DONE did not rise");
            if (last_done === 1'b1 && done === 1'b0 && started !== 1'b1)
                port_slip("DONE fell with START low");
            if (done === 1'b1 && last_done === 1'b0 && int_rst !== 1'b1)
                port_slip("DONE rose with the integrator still out of reset");
        end
        last_count = count;
        last_ovr   = ovr;
        last_done  = done;
    end

    // -------------------------------------------------------------------------
    // Reference enables over the whole run
    // -------------------------------------------------------------------------

    // CR_EN may be high only in a linear conversion and LIN_EN only in a LIN
    // conversion, judged against the mode given with the last START.
    int    mode_slips = 0;
    string first_mode_slip = "";

    always @(clk, cr_en, lin_en) begin
        #(SETTLE);
        if ((cr_en === 1'b1 && lin_expected) || (lin_en === 1'b1 && !lin_expected)) begin
            if (mode_slips == 0)
                first_mode_slip = $sformatf(", first CR_EN %b LIN_EN %b in a %s conversion at %0.3f us",
                                            cr_en, lin_en, lin_expected ? "LIN" : "linear", $realtime / 1000.0);
            mode_slips++;
        end
    end

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    // Sampled 1 ps after time zero, after every clock edge and after every
    // change of an output or RST_N, to the end of the run. Each output is
    // counted once, at its first unknown sample.
    localparam int OUTPUTS = 7;

    string output_names [OUTPUTS] = '{"COUNT", "DONE", "OVR", "INT_RST", "CR_EN", "CH_EN", "LIN_EN"};
    bit    unknown_seen [OUTPUTS];
    string unknown_where = "";
    int    unknown_outputs = 0;

    task automatic sample_unknowns();
        bit [0:OUTPUTS-1] flags;
        string            phase;

        flags = {$isunknown(count), $isunknown(done), $isunknown(ovr),
                 $isunknown(int_rst), $isunknown(cr_en), $isunknown(ch_en), $isunknown(lin_en)};
        phase = $realtime <= SETTLE ? "at time zero" : !rst_n ? "in reset" : "after release";
        for (int i = 0; i < OUTPUTS; i++)
            if (flags[i] && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                unknown_where = {unknown_where, $sformatf(", %s %s at %0.3f us", output_names[i], phase, $realtime / 1000.0)};
            end
    endtask

    initial begin
        #(SETTLE);
        sample_unknowns();
    end

    always @(clk) begin
        #(SETTLE);
        sample_unknowns();
    end

    always @(count, done, ovr, int_rst, cr_en, ch_en, lin_en, rst_n) begin
        #(SETTLE);
        sample_unknowns();
    end

    // -------------------------------------------------------------------------
    // Conversion steps
    // -------------------------------------------------------------------------

    function automatic real balance(input int cycles);
        return cycles * (analog.c_x - cc - trim * ctrim) / cr;
    endfunction

    // The first-cycle Ch step is two LIN references at x = 0, so it is kept
    // in the expectation, and the half count centres the quantization.
    function automatic real lin_balance(input int cycles);
        real g, value;

        g     = 1.0 / (1.0 - a_ch);
        value = (g * cycles * (analog.c_x - cc - trim * ctrim) - g * ch)
              / (analog.c_x - g * (calpha + trima * ctrima)) + 0.5;
        return value > 0.0 ? value : 0.0;
    endfunction

    function automatic bit reset_values();
        return count === 10'd0 && done === 1'b0 && ovr === 1'b0
            && int_rst === 1'b1 && cr_en === 1'b0 && ch_en === 1'b0 && lin_en === 1'b0;
    endfunction

    function automatic string outputs();
        return $sformatf("COUNT %0d DONE %b OVR %b INT_RST %b CR_EN %b CH_EN %b LIN_EN %b",
                         count, done, ovr, int_rst, cr_en, ch_en, lin_en);
    endfunction

    // START goes high 1 ps after a falling edge and is sampled on the next.
    task automatic begin_conversion(input string label, input real position, input int cycles, input bit hold = 1'b0,
                                    input bit lin_mode = 1'b0);
        logic [9:0] held_count;
        logic       held_ovr;

        x          = position;
        mode64     = cycles == 64;
        lin        = lin_mode;
        start      = 1'b1;
        held_count = count;
        held_ovr   = ovr;
        @(negedge clk);
        cycles_expected = cycles;
        lin_expected    = lin_mode;
        #(SETTLE);
        if (!hold)
            start = 1'b0;
        check({label, "_start"},
              done === 1'b0 && int_rst === 1'b0 && ch_en === 1'b1 && cr_en === 1'b0 && lin_en === 1'b0
                  && count === held_count && ovr === held_ovr,
              $sformatf("after the START edge %s, COUNT and OVR were %0d and %b", outputs(), held_count, held_ovr));
    endtask

    // Waits for DONE, at most N + 4 falling edges, and gives the edges taken.
    // A caller that waited before adds its own edges to the figure.
    task automatic wait_done(input string label, input int cycles, output int waited);
        waited = 1;
        while (done !== 1'b1 && waited <= cycles + 4) begin
            @(negedge clk);
            #(SETTLE);
            if (done !== 1'b1)
                waited++;
        end
        if (done !== 1'b1)
            check({label, "_done"}, 1'b0, $sformatf("no DONE in the %0d falling edges waited", cycles + 4));
    endtask

    // Judges a conversion at the falling edge where DONE rose.
    task automatic judge(input string label, input int cycles, input int waited, input bit over);
        int    expected;
        real   ideal;
        string reference;

        expected  = decisions > 1023 ? 1023 : decisions;
        ideal     = lin_expected ? lin_balance(cycles) : balance(cycles);
        reference = lin_expected ? "the LIN balance" : "N dC/Cr";

        check({label, "_count"}, count === expected,
              $sformatf("COUNT %0d, model decisions d[1..%0d] sum to %0d", count, cycles, decisions));

        if (over)
            check({label, "_full_scale"}, count === (cycles == 64 ? 10'd64 : 10'd1023),
                  $sformatf("COUNT %0d over range, N %0d", count, cycles));
        else
            check({label, "_balance"}, !$isunknown(count) && ideal - 1.0 <= count && count <= ideal + 1.0,
                  $sformatf("COUNT %0d against %s %0.3f", count, reference, ideal));

        check({label, "_ovr"}, ovr === over && over == (decisions == cycles),
              $sformatf("OVR %b with %0d of %0d decisions at 1", ovr, decisions, cycles));

        check({label, "_sequence"},
              waited == cycles + 1 && integrations == cycles + 1 && enable_slips == 0
                  && int_rst === 1'b1 && cr_en === 1'b0 && ch_en === 1'b0 && lin_en === 1'b0,
              $sformatf("DONE %0d edges after START, %0d integrations, %0d enable slips, INT_RST %b CR_EN %b CH_EN %b LIN_EN %b",
                        waited, integrations, enable_slips, int_rst, cr_en, ch_en, lin_en));
    endtask

    // Brings the logic back after a conversion that never ended.
    task automatic recover();
        start = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #(SETTLE) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #(SETTLE);
    endtask

    task automatic convert(input string label, input real position, input int cycles, input bit over = 1'b0,
                           input bit lin_mode = 1'b0);
        int waited;

        begin_conversion(label, position, cycles, 1'b0, lin_mode);
        wait_done(label, cycles, waited);
        if (done === 1'b1)
            judge(label, cycles, waited, over);
        else
            recover();
    endtask

    task automatic idle(input int edges);
        repeat (edges) @(negedge clk);
        #(SETTLE);
    endtask

    task automatic reset_during(input string prefix, input bit lin_mode);
        bit ok;

        convert({prefix, "reset_before"}, 0.85, 64, 1'b1, lin_mode);
        idle(3);
        begin_conversion({prefix, "reset_mid"}, 0.5, 64, 1'b0, lin_mode);
        idle(20);
        @(posedge clk);
        #(half_period / 5);
        rst_n = 1'b0;
        #(SETTLE);
        check({prefix, "reset_mid_assert"}, reset_values(), $sformatf("1 ps after RST_N fell mid-phase %s", outputs()));

        start = 1'b1;
        ok    = 1'b1;
        repeat (8) begin
            @(clk);
            #(SETTLE);
            ok &= reset_values() && (!clk || v == 0.0);
        end
        check({prefix, "reset_mid_hold"}, ok,
              $sformatf("four cycles in reset with START high %s, integrator %0.3g V", outputs(), v));
        start = 1'b0;

        @(posedge clk);
        #(half_period / 2);
        rst_n = 1'b1;
        #(SETTLE);
        ok = reset_values();
        repeat (2) begin
            @(clk);
            #(SETTLE);
            ok &= reset_values();
        end
        check({prefix, "reset_mid_release"}, ok, $sformatf("idle for a cycle after release %s", outputs()));
        idle(3);
        convert({prefix, "reset_after"}, 0.5, 64, 1'b0, lin_mode);
        idle(3);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    real positions [4] = '{0.0, 0.3, 0.5, 0.75};
    int  lengths   [2] = '{64, 1024};

    initial begin
        int         waited;
        bit         ok;
        logic [9:0] first_count;

        // reset from time zero
        #(SETTLE);
        ok = reset_values();
        repeat (3) begin
            @(clk);
            #(SETTLE);
            ok &= reset_values();
        end
        check("reset_values", ok, $sformatf("with RST_N low from time zero %s", outputs()));

        // synchronous release, mid-phase
        #(half_period / 2);
        rst_n = 1'b1;
        #(SETTLE);
        ok = reset_values();
        repeat (6) begin
            @(clk);
            #(SETTLE);
            ok &= reset_values();
        end
        check("reset_release", ok, $sformatf("idle after release %s", outputs()));

        // sweep of both lengths
        foreach (lengths[i])
            foreach (positions[j]) begin
                convert($sformatf("conv%0d_x%03d", lengths[i], $rtoi(positions[j] * 100 + 0.5)), positions[j], lengths[i]);
                idle(3);
            end

        // A comparator offset below zero makes the masked decision on the
        // reset integrator a 1, so a count that takes it in is seen.
        vos_cmp = -1e-3;
        idle(3);
        convert("masked_first_64", 0.5, 64);
        idle(3);
        convert("masked_first_1024", 0.3, 1024);
        idle(3);
        vos_cmp = 0.0;
        idle(3);

        // over range in both modes, each followed by a conversion in range
        convert("overrange64", 0.85, 64, 1'b1);
        idle(3);
        convert("after_overrange64", 0.5, 64);
        idle(3);
        convert("overrange1024", 0.85, 1024, 1'b1);
        idle(3);
        convert("after_overrange1024", 0.3, 1024);
        idle(3);

        // START held through DONE, so a second conversion starts at the edge after DONE
        begin_conversion("start_held", 0.5, 64, 1'b1);
        wait_done("start_held", 64, waited);
        if (done === 1'b1) begin
            judge("start_held", 64, waited, 1'b0);
            first_count = count;
            idle(1);
            check("start_held_restart",
                  done === 1'b0 && int_rst === 1'b0 && ch_en === 1'b1 && count === first_count,
                  $sformatf("one edge after DONE with START high %s, first COUNT %0d", outputs(), first_count));
            idle(10);
            start = 1'b0;
            wait_done("start_held_second", 64, waited);
            if (done === 1'b1) begin
                judge("start_held_second", 64, waited + 10, 1'b0);
                first_count = count;
                ok = 1'b1;
                repeat (8) begin
                    @(negedge clk);
                    #(SETTLE);
                    ok &= done === 1'b1 && int_rst === 1'b1 && count === first_count;
                end
                check("start_held_idle", ok, $sformatf("eight edges after DONE with START low %s", outputs()));
            end else begin
                recover();
            end
        end else begin
            recover();
        end
        start = 1'b0;
        idle(3);

        // MODE64 changed during a conversion, both ways
        begin_conversion("mode_to_1024", 0.75, 64);
        idle(10);
        mode64 = 1'b0;
        wait_done("mode_to_1024", 64, waited);
        if (done === 1'b1) judge("mode_to_1024", 64, waited + 10, 1'b0);
        else               recover();
        idle(3);

        begin_conversion("mode_to_64", 0.75, 1024);
        idle(10);
        mode64 = 1'b1;
        wait_done("mode_to_64", 1024, waited);
        if (done === 1'b1) judge("mode_to_64", 1024, waited + 10, 1'b0);
        else               recover();
        idle(3);

        // RST_N in the middle of a conversion, after an over-range result
        reset_during("", 1'b0);

        // back-to-back, START at the first edge after DONE
        convert("back_to_back_1", 0.75, 64);
        convert("back_to_back_2", 0.3, 1024);
        convert("back_to_back_3", 0.85, 64, 1'b1);
        convert("back_to_back_4", 0.5, 64);
        convert("back_to_back_5", 0.0, 64);
        idle(3);

        // 2 MHz stretch clock
        half_period = 250.0;
        idle(3);
        convert("conv64_x050_2mhz", 0.5, 64);
        idle(3);
        convert("conv1024_x075_2mhz", 0.75, 1024);
        idle(3);
        half_period = 500.0;
        idle(3);

        // LIN sweep of both lengths
        foreach (lengths[i])
            foreach (positions[j]) begin
                convert($sformatf("lin%0d_x%03d", lengths[i], $rtoi(positions[j] * 100 + 0.5)), positions[j], lengths[i],
                        1'b0, 1'b1);
                idle(3);
            end

        vos_cmp = -1e-3;
        idle(3);
        convert("lin_masked_first_64", 0.5, 64, 1'b0, 1'b1);
        idle(3);
        vos_cmp = 0.0;
        idle(3);

        // LIN over range above x = 0.833, each followed by a conversion in range
        convert("lin_overrange64", 0.9, 64, 1'b1, 1'b1);
        idle(3);
        convert("lin_after_overrange64", 0.5, 64, 1'b0, 1'b1);
        idle(3);
        convert("lin_overrange1024", 0.9, 1024, 1'b1, 1'b1);
        idle(3);
        convert("lin_after_overrange1024", 0.3, 1024, 1'b0, 1'b1);
        idle(3);

        // LIN changed during a conversion, both ways
        begin_conversion("lin_to_linear", 0.5, 64, 1'b0, 1'b1);
        idle(10);
        lin = 1'b0;
        wait_done("lin_to_linear", 64, waited);
        if (done === 1'b1) judge("lin_to_linear", 64, waited + 10, 1'b0);
        else               recover();
        idle(3);

        begin_conversion("linear_to_lin", 0.5, 1024, 1'b0, 1'b0);
        idle(10);
        lin = 1'b1;
        wait_done("linear_to_lin", 1024, waited);
        if (done === 1'b1) judge("linear_to_lin", 1024, waited + 10, 1'b0);
        else               recover();
        lin = 1'b0;
        idle(3);

        // RST_N in the middle of a LIN conversion
        reset_during("lin_", 1'b1);

        // back-to-back with the mode changed at each START
        convert("lin_back_to_back_1", 0.5, 64, 1'b0, 1'b1);
        convert("lin_back_to_back_2", 0.5, 64, 1'b0, 1'b0);
        convert("lin_back_to_back_3", 0.75, 1024, 1'b0, 1'b1);
        convert("lin_back_to_back_4", 0.3, 64, 1'b0, 1'b0);
        idle(3);

        // whole-run checks
        check("port_rules", port_slips == 0,
              $sformatf("%0d slips of COUNT, OVR or DONE%s", port_slips, first_port_slip));
        check("reference_enables", mode_slips == 0,
              $sformatf("%0d samples with CR_EN or LIN_EN outside its own mode%s", mode_slips, first_mode_slip));
        check("reset_outputs_known", unknown_outputs == 0,
              $sformatf("%0d outputs unknown at time zero, in reset or after release%s", unknown_outputs, unknown_where));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // A hung step ends the run with its summary cut off, so the runner fails.
    initial begin
        #100_000_000;
        $display("error: the bench passed 100 ms of simulated time");
        $finish(0);
    end

endmodule
