// Joins pairs of demux bytes into the 16-bit data and error words on the 125 MHz word clock.
`timescale 1ns / 1ps

module word_2to1 (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  d_byte,
    input  logic [7:0]  err_byte,
    output logic        clk125,
    output logic [15:0] d_word,    // bit 0 is the earliest bit
    output logic [15:0] err_word
);

    // RESET RELEASE
    logic [1:0] rst_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_sync_n = rst_sync[1];

    // WORD CLOCK
    // clk125 rises on a rising edge of clk250, halfway between two byte captures, so the word
    // register sees both bytes settled for 2 ns on either side.
    always_ff @(posedge clk250 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            clk125 <= 1'b0;
        else
            clk125 <= ~clk125;
    end

    // BYTE CAPTURE
    logic [7:0] d_early, d_late;
    logic [7:0] err_early, err_late;

    always_ff @(negedge clk250 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            d_early   <= '0;
            d_late    <= '0;
            err_early <= '0;
            err_late  <= '0;
        end else begin
            d_early   <= d_late;
            d_late    <= d_byte;
            err_early <= err_late;
            err_late  <= err_byte;
        end
    end

    // WORD REGISTER
    always_ff @(posedge clk125 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            d_word   <= '0;
            err_word <= '0;
        end else begin
            d_word   <= {d_late, d_early};
            err_word <= {err_late, err_early};
        end
    end

endmodule
