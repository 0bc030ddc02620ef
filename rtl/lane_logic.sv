// Logic top that the transistor lane runs in Icarus through d_cosim.
`timescale 1ns / 1ps

// The Icarus shim keeps each port in one 32-bit word, so no port is wider than 32 bits. d_cosim
// maps its digital lists onto these ports in declaration order, inputs first, each vector most
// significant bit first, so the order here must match the port table in jeweleye/lane.py.
module lane_logic (
    input  logic        rst_n,
    input  logic        clk250,
    input  logic [6:0]  code,
    input  logic [7:0]  d_byte,
    input  logic [7:0]  err_byte,
    output logic        clk125,
    output logic [15:0] d_word,
    output logic [15:0] err_word,
    output logic [31:0] ctrl3,     // c127..c96
    output logic [31:0] ctrl2,     // c95..c64
    output logic [31:0] ctrl1,     // c63..c32
    output logic [31:0] ctrl0      // c31..c0
);

    logic [127:0] ctrl;

    assign ctrl3 = ctrl[127:96];
    assign ctrl2 = ctrl[95:64];
    assign ctrl1 = ctrl[63:32];
    assign ctrl0 = ctrl[31:0];

    word_2to1 word (
        .clk250   (clk250),
        .rst_n    (rst_n),
        .d_byte   (d_byte),
        .err_byte (err_byte),
        .clk125   (clk125),
        .d_word   (d_word),
        .err_word (err_word)
    );

    pi_decode decode (
        .clk   (clk125),
        .rst_n (rst_n),
        .code  (code),
        .ctrl  (ctrl)
    );

endmodule
