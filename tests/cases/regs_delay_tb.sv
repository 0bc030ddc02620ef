// Register test: the boost and delay codes follow the mode, LOCK_POINT writes clear a trained code, and POLARITY inverts.
`timescale 1ns / 1ps

module regs_delay_tb;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [3:0]  address = 0;
    logic [31:0] write_data = 0;
    logic        write_enable = 0;
    logic [31:0] read_data;
    logic [5:0]  data_delay;
    logic [3:0]  boost;
    logic        restart, delay_clear, train_enable, invert;
    int          restarts = 0, clears = 0;

    regs dut (
        .clk (clk), .rst_n (rst_n), .address (address), .write_data (write_data),
        .write_enable (write_enable), .read_data (read_data),
        .boost (boost), .lock_point (data_delay), .startup_wait (), .seq_enable (), .cdr_enable (),
        .dlev_enable (), .checker_enable (), .train_enable (train_enable), .dlev_start (), .acquire_limit (),
        .restart (restart), .delay_clear (delay_clear), .clear_errors (), .invert (invert), .status (16'd0), .errors (16'd0),
        .pi_code (7'd0), .delay_code (6'd21), .dlev_ev (6'd0), .dlev_od (6'd0)
    );

    always #4 clk = ~clk;

    always @(posedge clk) begin
        restarts += restart;
        clears   += delay_clear;
    end

    task automatic write(input logic [3:0] where, input logic [31:0] value);
        @(negedge clk);
        address = where;
        write_data = value;
        write_enable = 1;
        @(negedge clk);
        write_enable = 0;
    endtask

    task automatic read(input logic [3:0] where, output logic [31:0] value);
        @(negedge clk);
        address = where;
        @(negedge clk);
        value = read_data;
    endtask

    logic [31:0] value;

    initial begin
        #10 rst_n = 1;
        @(negedge clk);
        $display("reset_long = %0d", data_delay);
        read(4'd2, value);
        $display("reset_register = %0d", value);
        $display("reset_train_enable = %0d", train_enable);
        $display("reset_boost_long = %0d", boost);
        read(4'd1, value);
        $display("boost_register = %0d", value);
        write(4'd0, 0);
        @(negedge clk);
        $display("reset_short = %0d", data_delay);
        $display("reset_boost_short = %0d", boost);
        $display("mode_restarts = %0d", restarts);
        $display("mode_clears = %0d", clears);
        write(4'd2, {18'd0, 6'd5, 2'd3, 6'd33});
        @(negedge clk);
        $display("written_short = %0d", data_delay);
        $display("lock_point_restarts = %0d", restarts);
        $display("lock_point_clears = %0d", clears);
        write(4'd0, 1);
        @(negedge clk);
        $display("written_long = %0d", data_delay);
        read(4'd2, value);
        $display("written_register = %0d", value);
        read(4'd9, value);
        $display("codes_delay = %0d", value[29:24]);
        $display("reset_invert = %0d", invert);
        write(4'd10, 1);
        read(4'd10, value);
        $display("written_invert = %0d", invert);
        $display("polarity_register = %0d", value);
        $display("polarity_restarts = %0d", restarts);
        $finish;
    end

endmodule
