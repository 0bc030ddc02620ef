// Feeds each plant word to rx_logic as two demux bytes launched on the rising clk250 edge.
`timescale 1ns / 1ps

module logic_tb (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [31:0]  decisions, // error word above the data word, written on every rising clk125

    input  logic [3:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    input  logic         reg_write_enable,
    output logic [31:0]  reg_read_data,

    output logic         clk125,
    output logic [15:0]  word,
    output logic [127:0] ctrl,
    output logic [3:0]   boost,
    output logic         cal,
    output logic [5:0]   trim_ev,
    output logic [5:0]   trim_od,
    output logic [5:0]   dlev_ev,
    output logic [5:0]   dlev_od,
    output logic [5:0]   data_delay,
    output logic [15:0]  status,
    output logic [210:0] monitor    // every output the plant loop reads, in one value
);

    // MONITOR
    assign monitor = {boost, cal, trim_ev, trim_od, dlev_ev, dlev_od, data_delay, reg_read_data[15:0], status,
                      word, ctrl};

    // BYTE LAUNCH
    // The low byte goes out at the edge where clk125 falls and the high byte where it rises, so
    // the word register holds the plant word whole.
    logic [7:0] d_byte;
    logic [7:0] err_byte;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            d_byte   <= '0;
            err_byte <= '0;
        end else if (clk125) begin
            d_byte   <= decisions[7:0];
            err_byte <= decisions[23:16];
        end else begin
            d_byte   <= decisions[15:8];
            err_byte <= decisions[31:24];
        end
    end

    rx_logic dut (
        .clk250           (clk250),
        .rst_n            (rst_n),
        .d_byte           (d_byte),
        .err_byte         (err_byte),
        .reg_address      (reg_address),
        .reg_write_data   (reg_write_data),
        .reg_write_enable (reg_write_enable),
        .reg_read_data    (reg_read_data),
        .clk125           (clk125),
        .word             (word),
        .ctrl             (ctrl),
        .boost            (boost),
        .cal              (cal),
        .trim_ev          (trim_ev),
        .trim_od          (trim_od),
        .dlev_ev          (dlev_ev),
        .dlev_od          (dlev_od),
        .data_delay       (data_delay),
        .status           (status)
    );

endmodule
