// Steers the interpolator's unit currents from the 7-bit phase code.
`timescale 1ns / 1ps

module pi_decode (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [6:0]   code,
    output logic [127:0] ctrl  // ctrl[32*pair + unit] steers unit onto pair
);

    localparam int UNITS = 32;
    localparam logic [127:0] CODE_ZERO = {96'b0, {UNITS{1'b1}}};

    // QUADRANT SPLIT
    // Code 32q + k puts units 0 to k-1 on pair q+1 and the others on pair q, so one unit
    // moves per step, including the wrap from 127 to 0.
    logic [1:0] trail_pair;
    logic [1:0] lead_pair;
    logic [4:0] moved;

    assign trail_pair = code[6:5];
    assign lead_pair  = code[6:5] + 2'd1;
    assign moved      = code[4:0];

    logic [127:0] pattern;

    always_comb begin
        pattern = '0;
        for (int unit = 0; unit < UNITS; unit++) begin
            if (unit < moved)
                pattern[UNITS * lead_pair + unit] = 1'b1;
            else
                pattern[UNITS * trail_pair + unit] = 1'b1;
        end
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ctrl <= CODE_ZERO;
        else
            ctrl <= pattern;
    end

endmodule
