// =============================================================================
// cdc_model.sv    Real-number model of the converter's analog path
// =============================================================================

`timescale 1ns / 1ps

module cdc_model #(
    parameter int  POINTS = 7,
    parameter real C0     = 2.0e-12,
    parameter real ALPHA  = 0.64
) (
    // -------------------------------------------------------------------------
    // Logic side
    // -------------------------------------------------------------------------
    input  logic       clk,
    input  logic       int_rst,
    input  logic       cr_en,
    input  logic       ch_en,
    input  logic       lin_en,
    input  logic [5:0] trim,
    input  logic [5:0] trima,
    output logic       dec,

    // -------------------------------------------------------------------------
    // Sensor position and block-bench figures (SI units)
    // -------------------------------------------------------------------------
    input  real        x,
    input  real        vref,
    input  real        ch_over_cf,
    input  real        x_point [POINTS],
    input  real        e_a1    [POINTS],
    input  real        q_res   [POINTS],
    input  real        cc,
    input  real        ctrim,
    input  real        cr,
    input  real        ch,
    input  real        ci,
    input  real        ct,
    input  real        q_inj,
    input  real        vos2,
    input  real        leak,
    input  real        vos_cmp,
    input  real        a_ch,
    input  real        calpha,
    input  real        ctrima,
    input  real        q_d,

    // integrator output above VREF, for the residue after the last strobe
    output real        v
);

    // -------------------------------------------------------------------------
    // Sensor
    // -------------------------------------------------------------------------

    real c_x;

    assign c_x = C0 * (1.0 - ALPHA * x) / (1.0 - x);

    // -------------------------------------------------------------------------
    // A1 gain error and phi1 residue at x
    // -------------------------------------------------------------------------

    // Piecewise linear in x through the bench points. Past either end the
    // end segment is extended, because the over-range search reaches
    // x = 0.85 and the points stop at 0.75.
    int  segment;
    real share;

    always @* begin
        segment = 0;
        for (int i = 1; i < POINTS - 1; i++)
            if (x >= x_point[i]) segment = i;
        share = (x - x_point[segment]) / (x_point[segment + 1] - x_point[segment]);
    end

    real e_a1_x, q_res_x;

    assign e_a1_x  = e_a1[segment]  + share * (e_a1[segment + 1]  - e_a1[segment]);
    assign q_res_x = q_res[segment] + share * (q_res[segment + 1] - q_res[segment]);

    // -------------------------------------------------------------------------
    // Charge a cycle
    // -------------------------------------------------------------------------

    real q_in, q_lin, q_net;

    assign q_in  = ch_over_cf * c_x * vref * (1.0 - e_a1_x) + q_res_x;

    // A LIN decision of 1 keeps CHb's share of the sensor charge off S and
    // moves Calpha's bottom plate to VSS. q_d is the rest of the charge that
    // comes only with such a decision (TB's injection, A2's offset on CHb).
    assign q_lin = (lin_en && dec)
                 ? -(1.0 - a_ch) * q_in + (calpha + trima * ctrima) * vref + q_d
                 : 0.0;

    assign q_net = q_in
                 - (cc + trim * ctrim) * vref
                 - (cr_en && dec ? cr : 0.0) * vref
                 - (ch_en ? ch : 0.0) * vref
                 + q_lin
                 + q_inj + ct * vos2;

    // -------------------------------------------------------------------------
    // Integration (phi1) and comparison (phi2)
    // -------------------------------------------------------------------------

    // The enables are read at the rising edge, where the retiming latches of
    // the VDDA domain close, so a change on the falling edge never reaches the
    // integration that it ends. dec is still the decision of the previous
    // strobe here, which makes the loop first order.
    always @(posedge clk)
        if (int_rst) v <= 0.0;
        else         v <= v * (1.0 - leak) + q_net / ci;

    always @(negedge clk)
        dec <= v > vos_cmp;

endmodule
