// Logic seen by the transistor lane, wrapped with narrow vector ports for d_cosim.
`timescale 1ns / 1ps

// The Icarus shim packs each port into one 32-bit word, so no port may be wider than 32 bits.
// The pi control pins are split into four groups, enough for up to 128 pins.
module lane_logic #(
    parameter int CTRL_BITS = 128
) (
    input  logic [24:0] lane_in,   // {rst_n, clk250, code[6:0], err_byte[7:0], d_byte[7:0]}
    output logic        clk125,
    output logic [31:0] words,     // {err_word, d_word}
    output logic [31:0] ctrl3,     // ctrl[127:96]
    output logic [31:0] ctrl2,
    output logic [31:0] ctrl1,
    output logic [31:0] ctrl0      // ctrl[31:0]
);

    logic                 rst_n;
    logic                 clk250;
    logic [6:0]           code;
    logic [7:0]           err_byte;
    logic [7:0]           d_byte;
    logic [CTRL_BITS-1:0] ctrl;
    logic [127:0]         ctrl_padded;

    assign {rst_n, clk250, code, err_byte, d_byte} = lane_in;
    assign ctrl_padded = 128'(ctrl);
    assign {ctrl3, ctrl2, ctrl1, ctrl0} = ctrl_padded;

    word_2to1 word (
        .clk250   (clk250),
        .rst_n    (rst_n),
        .d_byte   (d_byte),
        .err_byte (err_byte),
        .clk125   (clk125),
        .d_word   (words[15:0]),
        .err_word (words[31:16])
    );

    pi_decode decode (
        .clk   (clk125),
        .rst_n (rst_n),
        .code  (code),
        .ctrl  (ctrl)
    );

endmodule
