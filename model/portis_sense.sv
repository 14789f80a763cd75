`timescale 1ns / 1ps

module portis_sense #(
    // these defaults put the threshold at code 3 for a test current of 2.8 mA, as in the typ sweep of doc/trim.md
    parameter real vdd          = 1.2,
    parameter real v_be         = 0.8,
    parameter real r_feed       = 40.0e3,
    parameter real r_unit       = 260.0e3,
    parameter real beta         = 1000.0,
    parameter real beta_reverse = 100.0,
    parameter real r_sat        = 10.0,
    parameter real v_thermal    = 25.85e-3,
    parameter real v_mirror     = 0.2,
    parameter real vth          = 0.35
) (
    input  logic       clk,
    input  logic       trim_en,
    input  logic [3:0] code,
    input  real        test_current,
    input  real        offset,
    output real        base_current,
    output real        col,
    output logic       sat
);

    real forced_gain;

    // array units in parallel, in series with the feed
    always @* begin
        if (code == 4'd0)
            base_current = 0.0;
        else
            base_current = (vdd - v_be) / (r_feed + r_unit / code);
    end

    // replica collector
    always @* begin
        if (!trim_en)
            col = 0.0;
        else if (beta * base_current >= test_current) begin
            forced_gain = test_current / base_current;
            col = test_current * r_sat
                + v_thermal * $ln((1.0 + (forced_gain + 1.0) / beta_reverse) / (1.0 - forced_gain / beta));

            // a collector near the edge of saturation cannot rise past the mirror's compliance
            if (col > vdd - v_mirror)
                col = vdd - v_mirror;
        end else begin
            // the mirror drops into triode and carries only what the device sinks
            col = vdd - v_mirror * (1.0 - $sqrt(1.0 - beta * base_current / test_current));
        end
    end

    // comparator and sr latch
    always @(negedge clk or negedge trim_en) begin
        if (!trim_en)
            sat <= 1'b0;
        else
            sat <= (vth - col) > offset;
    end

endmodule
